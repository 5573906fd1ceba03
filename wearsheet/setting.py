"""Setting of a cell set up under a build folder"""

import json
from pathlib import Path

from wearsheet import corners, plan
from wearsheet.cells import load_cell, load_index


class SettingError(Exception):
    pass


def built_setting(cell_name, corner_name, build):
    """The setting of a cell already set up under the build folder"""
    kit_path = Path(build) / "kit" / corner_name / f"{cell_name}.json"
    netlist_path = Path(build) / "netlist" / corner_name / f"{cell_name}.sp"
    for path in (kit_path, netlist_path):
        if not path.is_file():
            raise SettingError(f"{path}: not built, run the flow first")
    description = json.loads(kit_path.read_text())
    header = description["header"]
    delay = header["templates"]["delay_template_7x7"]
    constraint = header["templates"]["constraint_template_7x7"]
    cell = load_cell(cell_name)
    grid = plan.Grid(slews=delay["index_1"], loads=load_index(cell, delay["index_2"]),
                     constraint_data=constraint["index_1"], constraint_clock=constraint["index_2"])
    setting = plan.Setting(cell=cell, corner=corners.lookup(corner_name), header=header,
                           ports=description["ports"], netlist=netlist_path.resolve(), grid=grid)
    return setting, description
