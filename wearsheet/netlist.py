"""Netlist rewriting for ngspice"""

import math
import re

# Micro-ohm resistors of the kit stall the solver at the first time point.
RESISTOR_FLOOR = 0.05

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
FIELDS = re.compile(r"\s\$")


class NetlistError(Exception):
    pass


def logical_lines(lines):
    # join continuation lines
    current = None
    for line in lines:
        line = line.rstrip("\r\n")
        if line.startswith("+"):
            if current is None:
                raise NetlistError(f"continuation with no line before it: '{line}'")
            current = current.rstrip() + " " + line[1:].strip()
            continue
        if current is not None:
            yield current
        current = line
    if current is not None:
        yield current


def without_fields(line):
    # The extractor's $X=, $Y= and $layer= fields are comments to ngspice, but they bloat every line.
    return FIELDS.split(line, maxsplit=1)[0].rstrip()


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    scale = SCALES.get((match.group(2) or "").lower(), 1.0)
    return float(match.group(1)) * scale


def statements(subckt):
    # yield the lines that are not comments
    for line in logical_lines(subckt.splitlines()):
        text = without_fields(line).strip()
        if text and not text.startswith("*"):
            yield text


def parameters(fields):
    found = {}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            found[key.lower()] = value
    return found


def transistor(text):
    fields = text.split()
    if len(fields) < 6:
        raise NetlistError(f"transistor line with fewer than six fields: '{text}'")
    name, drain, gate, source, bulk, model = fields[:6]

    # take the type from the model name
    if model.lower().startswith("nmos"):
        kind = "nmos"
    elif model.lower().startswith("pmos"):
        kind = "pmos"
    else:
        raise NetlistError(f"transistor {name} has model '{model}', neither nmos nor pmos")

    # read the fin count
    found = parameters(fields[6:])
    if "nfin" not in found:
        raise NetlistError(f"transistor {name} has no nfin")
    try:
        nfin = int(spice_number(found["nfin"]))
    except NetlistError:
        raise NetlistError(f"transistor {name} has nfin '{found['nfin']}'") from None
    if nfin < 1:
        raise NetlistError(f"transistor {name} has nfin {nfin}")

    return {"name": name, "type": kind, "model": model, "nfin": nfin,
            "drain": drain, "gate": gate, "source": source, "bulk": bulk}


def transistors(subckt):
    found = []
    names = set()
    for text in statements(subckt):
        if text[0] in "Mm":
            device = transistor(text)
            if device["name"].lower() in names:
                raise NetlistError(f"transistor {device['name']} appears twice")
            names.add(device["name"].lower())
            found.append(device)
    return found


def ports(subckt, cell):
    for text in statements(subckt):
        fields = text.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            return [field for field in fields[2:] if "=" not in field]
    raise NetlistError(f"no .subckt {cell}")


def checked_shifts(subckt, shifts):
    # check every shift names a transistor
    names = {device["name"] for device in transistors(subckt)}
    checked = {}
    for name, shift in (shifts or {}).items():
        if name not in names:
            raise NetlistError(f"shift given for {name}, which is not a transistor of the netlist")
        try:
            checked[name] = float(shift)
        except (TypeError, ValueError):
            raise NetlistError(f"shift of {name} is '{shift}', not a number") from None
        if not math.isfinite(checked[name]):
            raise NetlistError(f"shift of {name} is {shift}")
    return checked


def rewrite(subckt, shifts=None, source=None):
    checked = checked_shifts(subckt, shifts)

    # title
    origin = f"the kit's netlist {source}" if source else "the kit's netlist"
    lines = [f"* Written by wearsheet from {origin}"]

    for line in logical_lines(subckt.splitlines()):
        text = line.strip()

        # keep comments and blank lines
        if not text or text.startswith("*"):
            lines.append(line)
            continue
        text = without_fields(line)
        fields = text.split()

        # move the gate behind its source
        if fields[0][0] in "Mm":
            device = transistor(text)
            name = device["name"]
            moved = f"{device['gate']}_bti_{name}"
            kept = [field for field in fields[6:] if not field.lower().startswith("w=")]
            lines.append(" ".join(["N" + name, device["drain"], moved, device["source"], device["bulk"], device["model"], *kept]))
            lines.append(f"VBTI_{name} {device['gate']} {moved} DC {checked.get(name, 0.0)!r}")
            continue

        # floor the resistor
        if fields[0][0] in "Rr":
            if len(fields) < 4:
                raise NetlistError(f"resistor line with fewer than four fields: '{text}'")
            if spice_number(fields[3]) < RESISTOR_FLOOR:
                fields[3] = f"{RESISTOR_FLOOR}"
                text = " ".join(fields)
            lines.append(text)
            continue

        lines.append(text)

    return "\n".join(lines) + "\n"
