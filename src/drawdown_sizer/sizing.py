"""Kit and sizing files"""

import tomllib
from importlib import resources
from pathlib import Path

KITS = ("sky130", "sg13g2")
SWITCH_TYPES = ("nfet", "pfet", "tgate", "inverter")


class SizingError(ValueError):
    """A kit or sizing file that cannot be used."""


def load_kit(name):
    if name not in KITS:
        raise SizingError(f"unknown kit '{name}': known kits are {', '.join(KITS)}")
    text = resources.files("drawdown_sizer.kits").joinpath(f"{name}.toml").read_text()
    return tomllib.loads(text)


def _number(table, key, where):
    if key not in table:
        raise SizingError(f"{where}: missing '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{where}: '{key}' must be a number, not {value!r}")
    if value <= 0:
        raise SizingError(f"{where}: '{key}' must be positive, not {value}")
    return float(value)


def _capacitor_side(table, key, where, kit):
    """One side of a MIM capacitor, no larger than the kit allows."""
    side = _number(table, key, where)
    if side > kit["max_capacitor_side_um"]:
        raise SizingError(f"{where}: {key} = {side} is over the kit's {kit['max_capacitor_side_um']} um")
    return side


def _pattern(rows, letters, where):
    if not isinstance(rows, list) or not rows or not all(isinstance(r, str) for r in rows):
        raise SizingError(f"{where}: must be a list of strings")
    if len({len(r) for r in rows}) != 1 or not rows[0]:
        raise SizingError(f"{where}: rows must be non-empty and of equal length")
    unknown = set("".join(rows)) - set(letters)
    if unknown:
        raise SizingError(f"{where}: unknown letters {sorted(unknown)}, expected only {letters}")
    return [list(r) for r in rows]


def count(grid, letter):
    return sum(row.count(letter) for row in grid)


def centroid(grid, letter):
    places = [(x, y) for y, row in enumerate(grid) for x, cell in enumerate(row) if cell == letter]
    if not places:
        raise SizingError(f"no '{letter}' in the pattern")
    return (sum(p[0] for p in places) / len(places), sum(p[1] for p in places) / len(places))


def check_common_centroid(grid, where):
    """Both sides of a pair must have equal counts and one centroid."""
    if count(grid, "A") != count(grid, "B"):
        raise SizingError(f"{where}: {count(grid, 'A')} A units against {count(grid, 'B')} B units")
    a, b = centroid(grid, "A"), centroid(grid, "B")
    if abs(a[0] - b[0]) > 1e-9 or abs(a[1] - b[1]) > 1e-9:
        raise SizingError(f"{where}: centroid of A {a} differs from centroid of B {b}")


def with_dummy_ring(grid):
    width = len(grid[0]) + 2
    return [["D"] * width] + [["D"] + row + ["D"] for row in grid] + [["D"] * width]


def _switch(name, table, kit):
    where = f"switch.{name}"
    if not isinstance(table, dict):
        raise SizingError(f"{where}: missing table")
    kind = table.get("type")
    if kind not in SWITCH_TYPES:
        raise SizingError(f"{where}: type must be one of {', '.join(SWITCH_TYPES)}, not {kind!r}")
    widths = ("wn_um", "wp_um") if kind in ("tgate", "inverter") else ("w_um",)
    switch = {"type": kind, "l_um": _number(table, "l_um", where)}
    for key in widths:
        switch[key] = _number(table, key, where)
        if switch[key] < kit["min_w_um"]:
            raise SizingError(f"{where}: {key} = {switch[key]} is below the kit's {kit['min_w_um']} um")
    if switch["l_um"] < kit["min_l_um"]:
        raise SizingError(f"{where}: l_um = {switch['l_um']} is below the kit's {kit['min_l_um']} um")
    leakage = table.get("leakage", False)
    if not isinstance(leakage, bool):
        raise SizingError(f"{where}: 'leakage' must be true or false")
    if leakage and switch["l_um"] < kit["min_leakage_l_um"]:
        raise SizingError(
            f"{where}: l_um = {switch['l_um']} is shorter than the {kit['min_leakage_l_um']} um "
            "that a switch on a held node needs")
    switch["leakage"] = leakage
    fingers = table.get("fingers", 1)
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise SizingError(f"{where}: 'fingers' must be a positive integer, not {fingers!r}")
    for key in widths:
        if switch[key] / fingers < kit["min_w_um"]:
            raise SizingError(
                f"{where}: {key} = {switch[key]} in {fingers} fingers is below the kit's {kit['min_w_um']} um a finger")
    switch["fingers"] = fingers
    extra = set(table) - set(widths) - {"type", "l_um", "leakage", "fingers"}
    if extra:
        raise SizingError(f"{where}: unknown keys {sorted(extra)}")
    return switch


def load_sizing(path):
    """Read and check a sizing file; every error names the file and the key."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no such sizing file") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None
    try:
        return _check(data)
    except SizingError as error:
        raise SizingError(f"{path}: {error}") from None


def _check(data):
    kit = load_kit(data.get("kit"))
    for table in ("capacitor", "bjt", "vb_branch", "switch"):
        if not isinstance(data.get(table), dict):
            raise SizingError(f"missing table [{table}]")

    capacitor = data["capacitor"]
    sizing = {"kit": kit, "capacitor": {}, "switch": {}}
    for key in ("unit_w_um", "unit_l_um"):
        sizing["capacitor"][key] = _capacitor_side(capacitor, key, "capacitor", kit)
    units = capacitor.get("units")
    if not isinstance(units, int) or isinstance(units, bool) or units < 1:
        raise SizingError(f"capacitor: 'units' must be a positive integer, not {units!r}")
    sizing["capacitor"]["units"] = units
    sizing["capacitor"]["rows"] = pair_capacitor_rows(units)

    # One trim capacitor a side, whose lower plate is grounded in the t2 role
    trim = data.get("trim_capacitor")
    if not isinstance(trim, dict):
        raise SizingError("missing table [trim_capacitor]")
    unknown = sorted(set(trim) - {"w_um", "l_um"})
    if unknown:
        raise SizingError(f"trim_capacitor: unknown keys {unknown}")
    sizing["trim_capacitor"] = {}
    for key in ("w_um", "l_um"):
        side = _capacitor_side(trim, key, "trim_capacitor", kit)
        if side < kit["min_capacitor_side_um"]:
            raise SizingError(f"trim_capacitor: {key} = {side} is below the kit's {kit['min_capacitor_side_um']} um")
        sizing["trim_capacitor"]["unit_" + key] = side

    bjt = _pattern(data["bjt"].get("rows"), "AB", "bjt.rows")
    if len(bjt) != 1:
        raise SizingError(f"bjt.rows: the pair's layout takes exactly one active row, not {len(bjt)}")
    # One device a side is allowed side by side: chopping removes their
    # mismatch, and a second device a side would double the substrate leakage
    if sorted(bjt[0]) != ["A", "B"]:
        check_common_centroid(bjt, "bjt.rows")
    sizing["bjt"] = {"rows": bjt, "array": with_dummy_ring(bjt), "per_side": count(bjt, "A")}

    branch = data["vb_branch"]
    vb_units = branch.get("capacitor_units")
    if not isinstance(vb_units, int) or isinstance(vb_units, bool) or vb_units < 1:
        raise SizingError(f"vb_branch: 'capacitor_units' must be a positive integer, not {vb_units!r}")
    vb_bjt = _pattern(branch.get("bjt_rows"), "A", "vb_branch.bjt_rows")
    sizing["vb_branch"] = {
        "capacitor_units": vb_units,
        "capacitor_rows": single_capacitor_rows(vb_units),
        "bjt_rows": vb_bjt,
        "bjt_array": with_dummy_ring(vb_bjt),
        "bjt_count": count(vb_bjt, "A"),
    }

    switches = kit["switches"]
    missing = [name for name in switches if name not in data["switch"]]
    if missing:
        raise SizingError(f"missing switch tables {', '.join(missing)}")
    unknown = sorted(set(data["switch"]) - set(switches))
    if unknown:
        raise SizingError(f"unknown switch tables {', '.join(unknown)} for kit {kit['name']}")
    for name in switches:
        sizing["switch"][name] = _switch(name, data["switch"][name], kit)
    return sizing


def pair_capacitor_rows(units):
    """Common-centroid rows for two capacitors of `units` units each.

    A multiple of 4 gives two identical rows with side A in a block at each end
    and side B in the middle (AABBBBAA for 8), the arrangement the layout draws.
    Other even counts give interleaved rows (ABBA over BAAB).
    """
    if units % 2:
        raise SizingError(f"capacitor: 'units' must be even for a common-centroid pair, not {units}")
    if units % 4 == 0:
        quarter = units // 4
        first = "A" * quarter + "B" * (2 * quarter) + "A" * quarter
        second = first
    else:
        first = "".join("AB" if i % 2 == 0 else "BA" for i in range(units // 2))
        second = first.translate(str.maketrans("AB", "BA"))
    rows = [list(first), list(second)]
    check_common_centroid(rows, "capacitor")
    return rows


def single_capacitor_rows(units):
    """Two rows as even as the count allows, for a capacitor of its own."""
    first = (units + 1) // 2
    return [list("A" * first), list("A" * (units - first))] if units > 1 else [["A"]]
