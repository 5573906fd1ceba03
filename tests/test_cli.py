"""wearsheet command"""

from pathlib import Path

import pytest

from wearsheet.cli import main

CASES = Path(__file__).resolve().parent / "cases" / "flows"


@pytest.mark.parametrize("flow, words", [
    ("unknown_cell.toml", "NOCELLx1_ASAP7_75t_R"),
    ("garbled.toml", "garbled.toml"),
    ("unknown_corner.toml", "nokit_corner"),
    ("missing.toml", "missing.toml"),
])
def test_bad_flow_fails_cleanly(tmp_path, capsys, flow, words):
    print(f"command: a flow {flow} ends with a message naming {words}, exit 1 and an empty build folder")
    build = tmp_path / "build"
    status = main(["characterise", "--flow", str(CASES / flow), "--build", str(build), "--run", "test-bad"])
    error = capsys.readouterr().err
    assert status == 1
    assert words in error
    assert not build.exists() or not any(build.rglob("*"))
