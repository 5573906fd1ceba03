"""Threshold voltages of the kit's devices"""

from pathlib import Path

from wearsheet import kit, runner
from wearsheet.decks import render

DECK = "threshold.sp.j2"
STEM = "threshold"
KINDS = ("nmos", "pmos")

# One fin of the kit's gate length, at the drain bias of a linear threshold
LENGTH = 2e-08
FINS = 1
DRAIN = 0.05
STEP = 1e-3

# largest distance between a card's vth0 and the extracted threshold
LIMIT = 0.010


class ThresholdError(Exception):
    pass


def render_deck(corner="tt", template=DECK, folders=()):
    settings = kit.corner(corner)
    return render(template, folders=folders, card=settings.card, temperature=settings.temperature,
                  vdd=settings.vdd, length=LENGTH, fins=FINS, drain=DRAIN, step=STEP)


def thresholds(folder, corner="tt", template=DECK, folders=()):
    """The extracted |Vth| of each type at a corner, run in folder"""
    settings = kit.corner(corner)
    kit.require_file(settings.card)
    kit.require_file(kit.kit_files()["osdi"])
    deck = render_deck(corner, template, folders)

    # run the deck
    # The runner's jobs need the yardstick transient of base.sp.j2, which drives a cell this deck does not have.
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(runner.spiceinit())
    (folder / f"{STEM}.sp").write_text(deck)
    try:
        returncode, _ = runner.run_ngspice(folder, STEM)
        text = (folder / f"{STEM}.log").read_text(errors="replace")
        return read_log(text, returncode, settings.vdd)
    except (runner.JobError, ThresholdError) as error:
        raise ThresholdError(f"{folder / STEM}.log: {error}") from None


def read_log(text, returncode, vdd, step=STEP):
    names = [f"{prefix}_{kind}" for kind in KINDS for prefix in ("vth", "peak")]
    values = runner.parse_log(text, names, [], returncode)

    # The tangent is only meaningful when the transconductance turns over inside the sweep.
    for kind in KINDS:
        check_peak(kind, values[f"peak_{kind}"], vdd, step)
    return {kind: values[f"vth_{kind}"] for kind in KINDS}


def check_peak(kind, peak, vdd, step=STEP):
    if not step / 2 < peak < vdd - step / 2:
        raise ThresholdError(f"the {kind} transconductance peaks at {peak} V, at an end of the sweep from 0 to {vdd} V")


def check_card(card, extracted, limit=LIMIT):
    """Raise unless the card's vth0 of each type lies within limit of the extracted threshold"""
    off = []
    for kind in KINDS:
        stated = card.reaction_diffusion[f"vth0_{kind}"]
        if not abs(stated - extracted[kind]) <= limit:
            off.append(f"vth0_{kind} is {stated} V, the extracted threshold {extracted[kind]:.4f} V")
    if off:
        raise ThresholdError(f"{card.path}: {' and '.join(off)}, more than {limit * 1e3:g} mV apart")
