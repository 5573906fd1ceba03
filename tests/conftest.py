"""Fixtures shared by the tests"""

import shutil
import subprocess

import pytest

from wearsheet import runner


@pytest.fixture
def without_ngspice(tmp_path, monkeypatch):
    """PATH holds a folder with no ngspice, and every child process or run of jobs is caught"""
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    monkeypatch.delenv("WEARSHEET_NGSPICE", raising=False)
    assert shutil.which("ngspice") is None
    started = []

    # record and refuse any process or job run
    def refuse(*arguments, **keywords):
        started.append(arguments)
        raise AssertionError(f"a process was started: {arguments}")

    monkeypatch.setattr(subprocess, "Popen", refuse)
    monkeypatch.setattr(runner, "run_jobs", refuse)
    monkeypatch.setattr(runner, "run_job", refuse)
    return started
