"""Kit reading"""

import functools
import json
import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString, WithUnit

from wearsheet import netlist

KIT = "asap7"
PROCESSES = ("TT", "SS", "FF")

UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
NOMINAL = {"process": "nom_process", "voltage": "nom_voltage", "temperature": "nom_temperature"}
VOLTAGES = {
    "input_voltage": ("vil", "vih", "vimin", "vimax"),
    "output_voltage": ("vol", "voh", "vomin", "vomax"),
}
TEMPLATES = ("delay_template_7x7", "constraint_template_7x7")
GRID_POINTS = 7

UNIT = re.compile(r"^\d+(\.\d+)?[a-zA-Z]+$")
FIRST_CELL = re.compile(r"^\s*cell\s*\(", re.MULTILINE)


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float
    kit_tables: bool

    @property
    def card(self):
        return kit_files()["cards"][self.process]

    def as_dict(self):
        return {"name": self.name, "process": self.process, "card": str(self.card),
                "vdd": self.vdd, "temperature": self.temperature, "kit_tables": self.kit_tables}


# The two extra TT supplies have no kit tables and take the TT header.
CORNERS = {
    "tt": Corner("tt", "TT", 0.70, 25.0, True),
    "ss": Corner("ss", "SS", 0.63, 100.0, True),
    "ff": Corner("ff", "FF", 0.77, 0.0, True),
    "tt_0p63": Corner("tt_0p63", "TT", 0.63, 25.0, False),
    "tt_0p77": Corner("tt_0p77", "TT", 0.77, 25.0, False),
}


def kit_files(kit=KIT):
    if kit != KIT:
        raise KitError(f"unknown kit '{kit}', the only kit is {KIT}")
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    platform = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / KIT
    return {
        "netlist": pdk / "netlist" / "asap7sc7p5t_28_R.sp",
        "cards": {process: pdk / "models" / "ngspice" / f"7nm_{process}.pm" for process in PROCESSES},
        "osdi": pdk / "models" / "osdi" / "bsimcmg.osdi",
        "headers": {process: platform / "lib" / "NLDM" / f"asap7sc7p5t_SEQ_RVT_{process}_nldm_220123.lib"
                    for process in PROCESSES},
        "lef": platform / "lef" / "asap7sc7p5t_28_R_1x_220121a.lef",
    }


def unknown_corner(name):
    return KitError(f"unknown corner '{name}', the corners are {', '.join(CORNERS)}")


def corner(name):
    if name not in CORNERS:
        raise unknown_corner(name)
    return CORNERS[name]


def require_file(path):
    if not Path(path).is_file():
        raise KitError(f"{path}: no such file")


def read_text(path):
    require_file(path)
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: {error}") from None


# Header reading

def text_of(value):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return str(value)


def number_of(value, name, path):
    if isinstance(value, EscapedString):
        value = value.value
    if isinstance(value, bool):
        raise KitError(f"{path}: {name} is '{value}', not a number")
    try:
        return float(value)
    except (TypeError, ValueError):
        raise KitError(f"{path}: {name} is '{text_of(value)}', not a number") from None


def attribute(group, name, path):
    values = group.get_attributes(name)
    if len(values) != 1:
        where = f"{group.group_name} {text_of(group.args[0])}" if group.args else group.group_name
        raise KitError(f"{path}: {where} has {len(values)} '{name}' items, not one")
    return values[0]


def only_group(library, kind, path, argument=None):
    groups = library.get_groups(kind, argument)
    if len(groups) != 1:
        named = f"{kind} ({argument})" if argument else kind
        raise KitError(f"{path}: {len(groups)} {named} groups, not one")
    return groups[0]


def index_of(template, key, path):
    name = f"{text_of(template.args[0])} {key}"
    value = attribute(template, key, path)
    if not isinstance(value, list) or len(value) != 1:
        raise KitError(f"{path}: {name} is not one quoted list")

    # read the points
    points = [number_of(point.strip(), name, path) for point in text_of(value[0]).split(",")]
    if len(points) != GRID_POINTS:
        raise KitError(f"{path}: {name} has {len(points)} points, not {GRID_POINTS}")
    if any(later <= earlier for earlier, later in zip(points, points[1:])):
        raise KitError(f"{path}: {name} does not increase: {points}")
    return points


def parse_header(path):
    text = read_text(path)

    # cut before the first cell group
    match = FIRST_CELL.search(text)
    if not match:
        raise KitError(f"{path}: no cell group, so the end of the header is not known")
    header = text[:match.start()] + "\n}\n"

    # parse the header alone
    try:
        library = parse_liberty(header)
    except LibertyParserError as error:
        raise KitError(f"{path}: header does not parse: {error}") from None
    if library.group_name != "library":
        raise KitError(f"{path}: top group is '{library.group_name}', not library")
    return library


def read_header(corner):
    if corner not in CORNERS:
        raise unknown_corner(corner)
    path = kit_files()["headers"][CORNERS[corner].process]
    library = parse_header(path)

    # units
    units = {}
    for name in UNITS:
        units[name] = text_of(attribute(library, name, path))
        if not UNIT.match(units[name]):
            raise KitError(f"{path}: {name} is '{units[name]}', not a unit")
    load = attribute(library, "capacitive_load_unit", path)
    if not isinstance(load, list) or len(load) != 2:
        raise KitError(f"{path}: capacitive_load_unit is not a number and a unit")
    units["capacitive_load_unit"] = [number_of(load[0], "capacitive_load_unit", path), text_of(load[1])]

    # thresholds and conditions
    thresholds = {name: number_of(attribute(library, name, path), name, path) for name in THRESHOLDS}
    nominal = {key: number_of(attribute(library, name, path), name, path) for key, name in NOMINAL.items()}
    delay_model = text_of(attribute(library, "delay_model", path))
    derate = number_of(attribute(library, "slew_derate_from_library", path), "slew_derate_from_library", path)
    transition = number_of(attribute(library, "default_max_transition", path), "default_max_transition", path)

    # voltage groups
    voltages = {}
    for kind, keys in VOLTAGES.items():
        group = only_group(library, kind, path)
        voltages[kind] = {"name": text_of(group.args[0]) if group.args else ""}
        for key in keys:
            voltages[kind][key] = number_of(attribute(group, key, path), f"{kind} {key}", path)

    # index grids
    templates = {}
    for name in TEMPLATES:
        template = only_group(library, "lu_table_template", path, name)
        templates[name] = {
            "variable_1": text_of(attribute(template, "variable_1", path)),
            "variable_2": text_of(attribute(template, "variable_2", path)),
            "index_1": index_of(template, "index_1", path),
            "index_2": index_of(template, "index_2", path),
        }

    return {
        "file": str(path),
        "units": units,
        "thresholds": thresholds,
        "slew_derate_from_library": derate,
        "nominal": nominal,
        "delay_model": delay_model,
        "default_max_transition": transition,
        "input_voltage": voltages["input_voltage"],
        "output_voltage": voltages["output_voltage"],
        "templates": templates,
    }


# Netlist and layout reading

@functools.lru_cache(maxsize=4)
def subckt_blocks(path, stamp):
    """Every .subckt block of a netlist, read once for each version of the file"""
    blocks = {}
    name = None
    with open(path) as handle:
        for line in netlist.logical_lines(handle):
            fields = line.split()
            keyword = fields[0].lower() if fields else ""
            if keyword == ".subckt":
                if len(fields) < 2:
                    raise KitError(f"{path}: .subckt with no name")
                if name is not None:
                    raise KitError(f"{path}: .subckt {fields[1]} opens inside {name}")
                name = fields[1]
                if name in blocks:
                    raise KitError(f"{path}: {name} is defined twice")
                lines = [line]
            elif name is not None:
                lines.append(line)
                if keyword == ".ends":
                    blocks[name] = lines
                    name = None
    if name is not None:
        raise KitError(f"{path}: {name} has no .ends")
    return blocks


def instances(lines, path):
    found = []
    for line in lines:
        fields = netlist.without_fields(line).split()
        if fields and fields[0][0] in "Xx":
            models = [field for field in fields[1:] if "=" not in field]
            if not models:
                raise KitError(f"{path}: instance line with no subcircuit: '{line}'")
            found.append(models[-1])
    return found


def read_subckt(cell):
    path = kit_files()["netlist"]
    require_file(path)
    try:
        status = os.stat(path)
        blocks = subckt_blocks(path, (status.st_mtime_ns, status.st_size))
    except (OSError, UnicodeDecodeError, netlist.NetlistError) as error:
        raise KitError(f"{path}: {error}") from None
    if cell not in blocks:
        raise KitError(f"{path}: no .subckt {cell}")

    # gather the PM_ subcircuits it instantiates
    needed = []
    waiting = instances(blocks[cell], path)
    while waiting:
        name = waiting.pop(0)
        if name in needed:
            continue
        if not name.startswith("PM_") or name not in blocks:
            raise KitError(f"{path}: {cell} instantiates {name}, which is not a PM_ subcircuit of the file")
        needed.append(name)
        waiting.extend(instances(blocks[name], path))

    # keep the order of the file
    order = list(blocks)
    needed.sort(key=order.index)
    lines = [line for name in needed for line in blocks[name]] + blocks[cell]
    return "\n".join(lines) + "\n"


def read_area(cell):
    path = kit_files()["lef"]
    text = read_text(path)

    # find the macro
    inside = False
    for line in text.splitlines():
        fields = line.replace(";", " ; ").split()
        if fields[:2] == ["MACRO", cell]:
            inside = True
        elif inside and fields[:2] == ["END", cell]:
            break
        elif inside and fields[:1] == ["SIZE"]:
            if len(fields) < 4 or fields[2] != "BY":
                raise KitError(f"{path}: {cell} has SIZE line '{line.strip()}'")
            try:
                width, height = float(fields[1]), float(fields[3])
            except ValueError:
                raise KitError(f"{path}: {cell} has SIZE line '{line.strip()}'") from None
            if width <= 0 or height <= 0:
                raise KitError(f"{path}: {cell} has SIZE {width} BY {height}")
            return width * height
    if inside:
        raise KitError(f"{path}: macro {cell} has no SIZE")
    raise KitError(f"{path}: no macro {cell}")


# Cell setup

def write_files(contents):
    # Every file goes to a temporary name first, so a failure leaves no half-written file or new empty folder.
    created = []
    temporaries = []
    path = None
    try:
        for path in contents:
            folder = path.parent
            created.extend(reversed([parent for parent in [folder, *folder.parents] if not parent.exists()]))
            folder.mkdir(parents=True, exist_ok=True)
            temporary = folder / f".{path.name}.{os.getpid()}.part"
            with open(temporary, "x") as stream:
                temporaries.append(temporary)
                stream.write(contents[path])
        for temporary, path in zip(temporaries, contents):
            os.replace(temporary, path)
    except BaseException as error:
        # remove what was made
        for temporary in temporaries:
            temporary.unlink(missing_ok=True)
        for folder in reversed(created):
            try:
                folder.rmdir()
            except OSError:
                pass
        if isinstance(error, OSError):
            raise KitError(f"{path}: {error}") from None
        raise


def setup(cell, corner, build=Path("build"), settings=None, shifts=None):
    """Write the cell's netlist and description at a corner

    An aged corner passes its settings, whose base corner gives the header, and the shift of each transistor."""
    if settings is None:
        if corner not in CORNERS:
            raise unknown_corner(corner)
        settings = CORNERS[corner]
    base = getattr(settings, "base", settings)
    files = kit_files()

    # read everything first
    header = read_header(base.name)
    subckt = read_subckt(cell)
    area = read_area(cell)
    require_file(settings.card)
    require_file(files["osdi"])
    try:
        ports = netlist.ports(subckt, cell)
        devices = netlist.transistors(subckt)
        written = netlist.rewrite(subckt, shifts=shifts, source=files["netlist"].name)
    except netlist.NetlistError as error:
        raise KitError(f"{files['netlist']}: {cell}: {error}") from None

    # describe the cell
    description = {
        "cell": cell,
        "corner": settings.as_dict(),
        "netlist": str(files["netlist"]),
        "lef": str(files["lef"]),
        "area": area,
        "ports": ports,
        "transistors": devices,
        "header": header,
        "shifts": {device["name"]: float((shifts or {}).get(device["name"], 0.0)) for device in devices},
    }

    # write both files
    build = Path(build)
    paths = {
        "netlist": build / "netlist" / corner / f"{cell}.sp",
        "kit": build / "kit" / corner / f"{cell}.json",
    }
    write_files({paths["netlist"]: written, paths["kit"]: json.dumps(description, indent=2) + "\n"})
    return paths
