"""Clock gate runt rule through the constraint deck"""

import re
from pathlib import Path

import jinja2
import pytest

from wearsheet import cells, kit, plan, runner

CASES = Path(__file__).resolve().parent / "cases" / "clock_gate"
GATE = "ICGx1_ASAP7_75t_R"
FLOP = "DFFHQNx1_ASAP7_75t_R"
PORTS = {GATE: ["VSS", "VDD", "ENA", "SE", "CLK", "GCLK"], FLOP: ["VSS", "VDD", "CLK", "D", "QN"]}

# The stub pulses GCLK when ENA fell less than 100 ps before the clock edge, as at this trial time.
TRIAL_TIME = 34.6
DATA_SLEW = 20.0
CLOCK_SLEW = 20.0


def stub(folder, height, saved=()):
    """The stub netlist with a gated clock pulse of the given share of the supply"""
    template = jinja2.Template((CASES / "stub.sp.j2").read_text(), undefined=jinja2.StrictUndefined)
    path = folder / f"stub_{height:g}.sp"
    path.write_text(template.render(height=height, saved=list(saved)))
    return path


def setting_of(name, netlist):
    header = kit.read_header("tt")
    delay = header["templates"]["delay_template_7x7"]
    constraint = header["templates"]["constraint_template_7x7"]
    cell = cells.load_cell(name)
    grid = plan.Grid(slews=delay["index_1"], loads=cells.load_index(cell, delay["index_2"]),
                     constraint_data=constraint["index_1"], constraint_clock=constraint["index_2"])
    return plan.Setting(cell=cell, corner=kit.CORNERS["tt"], header=header, ports=PORTS[name], netlist=netlist,
                        grid=grid)


def enable_arc(cell):
    (arc,) = [arc for arc in cell["constraint"] if arc["pin"] == "ENA"]
    return arc


def sweep(setting, edge):
    return plan.sweep_job(setting, enable_arc(setting.cell), "setup_rising", edge, DATA_SLEW, CLOCK_SLEW,
                          [TRIAL_TIME])


def peaks(log):
    """The highest GCLK of each trial in a deck's log, the reference first"""
    return [float(value) for value in re.findall(r"^standing_gclk_high\s*=\s*(\S+)", log, re.MULTILINE)]


def measures(deck):
    """The names of the deck's measures, each with the node it reads, once each"""
    return sorted(set(re.findall(r"^\s*meas tran (\w+) .*?\bv\((\w+)\)", deck, re.MULTILINE)))


def related_pwl(deck, pin):
    """Every level and time written into the pin's stimulus"""
    return re.findall(rf"^\s*let pwl_{pin.lower()}\[\d+\] = (.*)$", deck, re.MULTILINE)


# Disabling edge through ngspice

@pytest.mark.parametrize("height, passes", [(0.54, False), (0.09, True), (0.11, False)])
def test_runt_pulse_on_the_gated_clock(tmp_path, height, passes):
    outcome = "passes" if passes else "fails"
    print(f"clock gate: an ENA fall {TRIAL_TIME} ps before CLK with a GCLK pulse of {height:.0%} of the swing "
          f"{outcome}, and the 500 ps reference passes")
    setting = setting_of(GATE, stub(tmp_path, height))
    job = sweep(setting, "fall")
    result = runner.run_jobs([job], f"runt-{height:g}", workers=1, build=tmp_path)[job.name]
    reference = result.values["setup_fall_reference_0"]
    trial = result.values["setup_fall_sweep_0"]
    print(f"  height {height:.0%}: trial {trial:g}, reference {reference:g}")

    # check the stub's pulse in the deck's own measures
    stem = "deck_retry" if result.retried else "deck"
    log = (tmp_path / "runs" / f"runt-{height:g}" / job.name / f"{stem}.log").read_text()
    reference_peak, trial_peak = peaks(log)
    vdd = setting.corner.vdd
    print(f"  GCLK peak {reference_peak:g} V at the reference, {trial_peak:g} V at the trial")
    assert reference_peak == pytest.approx(0, abs=1e-9)
    assert trial_peak == pytest.approx(height * vdd, rel=1e-6)

    # judge
    assert reference == 1
    assert trial == (1 if passes else 0)


# Missing gated clock

@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_trial_without_gated_clock_fails_the_job(tmp_path, edge):
    print(f"clock gate: a {edge} data edge trial whose netlist keeps no v(gclk) fails the job naming a failed measure")
    setting = setting_of(GATE, stub(tmp_path, 0.09, saved=["clk", "ena"]))
    job = sweep(setting, edge)
    read = sorted({name for name, node in measures(job.deck) if node == "gclk"})
    print(f"  measures of gclk in the deck: {', '.join(read)}")
    assert "late" in read

    with pytest.raises(runner.RunError) as caught:
        runner.run_jobs([job], f"unsaved-{edge}", workers=1, build=tmp_path)
    reason = caught.value.reason
    print(f"  raises: {reason}")
    named = [name for name in read if re.search(rf"\bmeasure {name} failed\b", reason)]
    assert named, f"the reason names none of {', '.join(read)}"


# Rendered decks

@pytest.mark.parametrize("kind, edge, disabling", [
    ("setup", "fall", True),
    ("setup", "rise", False),
    ("hold", "rise", True),
    ("hold", "fall", False),
])
def test_gate_deck_measures_by_edge(tmp_path, kind, edge, disabling):
    role = "disabling" if disabling else "enabling"
    print(f"clock gate: the {kind} deck of ENA's {edge} data edge, the {role} edge, "
          f"{'holds GCLK to its low rail and times no delay' if disabling else 'times the delay and holds nothing'}")
    setting = setting_of(GATE, tmp_path / "cell.sp")
    (job,) = [job for job in plan.constraint_jobs(setting)
              if job.name.startswith(f"tt_icgx1_{kind}_ena_") and job.name.endswith(f"_{edge}")]
    for deck in (job.deck, job.retry_deck):
        found = measures(deck)
        standing = [(name, node) for name, node in found if name.startswith("standing_")]
        timed = [(name, node) for name, node in found if name == "trial_delay"]
        print(f"  {job.name}: standing {standing}, timed {timed}")
        if disabling:
            assert standing == [("standing_gclk_high", "gclk"), ("standing_gclk_low", "gclk")]
            assert timed == []
        else:
            assert standing == []
            assert timed == [("trial_delay", "gclk")]


@pytest.mark.parametrize("name, stores", [(FLOP, True), (GATE, False)])
def test_storing_clock_pulse(tmp_path, name, stores):
    print(f"clock gate: every constraint deck of {name} {'keeps' if stores else 'has no'} storing clock pulse"
          f"{', and none holds a standing measure' if stores else ''}")
    setting = setting_of(name, tmp_path / "cell.sp")
    clock = setting.cell["clock"]
    assert {arc["related"] for arc in setting.cell["constraint"]} == {clock}
    jobs = plan.constraint_jobs(setting)
    assert jobs
    for job in jobs:
        for deck in (job.deck, job.retry_deck):
            levels = related_pwl(deck, clock)
            standing = [measure for measure, _ in measures(deck) if measure.startswith("standing_")]
            assert "clock_start + clock_ramp" in levels, job.name
            assert any("init_rise" in level for level in levels) == stores, job.name
            if stores:
                assert standing == [], job.name
        print(f"  {job.name}: {'init_rise' if stores else 'no init_rise'} in the {clock} stimulus")
