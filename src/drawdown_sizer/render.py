"""Netlists from the cell templates"""

from pathlib import Path

import jinja2

from .sizing import count

CELLS = ("cb_pair", "vb_branch")


def environment():
    return jinja2.Environment(
        loader=jinja2.PackageLoader("drawdown_sizer", "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=False,
    )


def render_cell(cell, sizing, source, ideal_switches=False):
    if cell not in CELLS:
        raise ValueError(f"unknown cell '{cell}': cells are {', '.join(CELLS)}")
    array = sizing["bjt"]["array"] if cell == "cb_pair" else sizing["vb_branch"]["bjt_array"]
    template = environment().get_template(f"{cell}.spice.j2")
    return template.render(
        kit=sizing["kit"],
        capacitor=sizing["capacitor"],
        trim_capacitor=sizing["trim_capacitor"],
        bjt=sizing["bjt"],
        vb_branch=sizing["vb_branch"],
        switch=sizing["switch"],
        dummies=count(array, "D"),
        source=source,
        ideal_switches=ideal_switches,
    )


def render_all(sizing, source, folder, ideal_switches=False):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in CELLS:
        path = folder / f"{cell}.spice"
        path.write_text(render_cell(cell, sizing, source, ideal_switches))
        written.append(path)
    return written
