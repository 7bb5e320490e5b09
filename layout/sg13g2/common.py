# SG13G2 layout helpers

import atexit
import json
import math
import os
import shutil
import sys
import tempfile
from pathlib import Path

GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}
PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2),
              "Metal5": (67, 2), "TopMetal1": (126, 2)}
TEXT_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
               "Metal5": (67, 25), "TopMetal1": (126, 25)}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}

# Via size, space and the metal enclosure kept on every side
VIA_RULES = {"Via1": (0.19, 0.29, 0.05), "Via2": (0.19, 0.29, 0.05), "Via3": (0.19, 0.29, 0.05),
             "Via4": (0.19, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.42), "Cont": (0.16, 0.22, 0.07)}

CELL_NAME = Path(sys.argv[0]).stem if sys.argv and sys.argv[0] else "layout"


class LayoutFailure(Exception):
    pass


def fail(message):
    raise LayoutFailure(message)


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def run(build):
    """Run a generator body and turn every failure into one line and exit status 1."""
    try:
        build()
    except LayoutFailure as error:
        print(f"{CELL_NAME}: error: {error}", file=sys.stderr)
        sys.exit(1)
    except Exception as error:
        print(f"{CELL_NAME}: error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)


# Sizing

def output_folder():
    return Path(os.environ.get("LAYOUT_OUT") or os.getcwd())


def load_sizing():
    path = output_folder() / "sizing.json"
    if not path.is_file():
        fail(f"no sizing at {path}: run 'make layout KIT=sg13g2', which writes it")
    try:
        sizing = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        fail(f"{path} is not readable JSON: {error}")
    if not isinstance(sizing, dict):
        fail(f"{path} holds no JSON object")
    for key in ("kit", "capacitor", "bjt_array", "vb_capacitor_rows", "vb_bjt_array", "switch"):
        if key not in sizing:
            fail(f"{path} has no '{key}'")
    kit = sizing["kit"]
    if not isinstance(kit, dict) or kit.get("name") != "sg13g2":
        fail(f"{path} is not an sg13g2 sizing (kit {kit.get('name') if isinstance(kit, dict) else kit!r})")
    capacitor = sizing["capacitor"]
    for key in ("unit_w_um", "unit_l_um", "units", "rows"):
        if not isinstance(capacitor, dict) or key not in capacitor:
            fail(f"{path}: capacitor has no '{key}'")
    for key in ("bjt_array", "vb_capacitor_rows", "vb_bjt_array"):
        grid = sizing[key]
        if not isinstance(grid, list) or not grid or not all(isinstance(row, str) and row for row in grid):
            fail(f"{path}: '{key}' is not a list of rows")
        if len({len(row) for row in grid}) != 1:
            fail(f"{path}: the rows of '{key}' differ in length")
    rows = capacitor["rows"]
    if not isinstance(rows, list) or not rows or len({len(row) for row in rows}) != 1:
        fail(f"{path}: capacitor rows are missing or uneven")
    if not isinstance(sizing["switch"], dict):
        fail(f"{path}: 'switch' is not a table")
    return sizing


def switch(sizing, name, *keys):
    entry = sizing["switch"].get(name)
    if not isinstance(entry, dict):
        fail(f"sizing.json has no switch '{name}'")
    values = []
    for key in keys:
        if key not in entry:
            fail(f"switch '{name}' has no '{key}'")
        values.append(entry[key])
    return values


def count(grid, letter):
    return sum(row.count(letter) for row in grid)


# Kit library

def load_kit():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    base = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    if not (base / "sg13g2_pycell_lib").is_dir():
        fail(f"no SG13G2 PCell library under {base}")
    for path in (base, base / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    # Give the kit's PCell code a temporary folder of its own. It writes each
    # preprocessed module to a fixed name in the temporary folder, so two
    # generators running at once delete each other's files.
    tempfile.tempdir = tempfile.mkdtemp(prefix="sg13g2_pcells_")
    atexit.register(shutil.rmtree, tempfile.tempdir, True)
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    if db.Library.library_by_name("SG13_dev") is None:
        fail("the SG13_dev PCell library did not register")
    return db


class Box:
    def __init__(self, x1, y1, x2, y2):
        self.x1, self.y1, self.x2, self.y2 = min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))

    def __repr__(self):
        return f"({self.x1:g},{self.y1:g};{self.x2:g},{self.y2:g})"


class Canvas:
    """One top cell, drawn in um, with the kit's PCells placed flat as instances."""

    def __init__(self, name):
        self.db = load_kit()
        self.layout = self.db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name
        self.layer_index = {}
        self.pcells = {}
        self.labels = []
        self.via_areas = {}

    def subcell(self, name):
        return self.layout.create_cell(name)

    def drawing_into(self, cell):
        """Switch the cell that rect, place and stack draw into; returns the previous one."""
        previous = self.top
        self.top = cell
        return previous

    def instance(self, cell, x, y, mirror_x=False):
        self.place(cell, x, y, mirror_x)

    def layer(self, spec):
        if spec not in self.layer_index:
            self.layer_index[spec] = self.layout.layer(*spec)
        return self.layer_index[spec]

    def rect(self, layer, x1, y1, x2, y2):
        box = Box(snap(x1), snap(y1), snap(x2), snap(y2))
        if box.width <= 0 or box.height <= 0:
            fail(f"empty {layer} rectangle at {box}")
        spec = LAYERS[layer] if isinstance(layer, str) else layer
        self.top.shapes(self.layer(spec)).insert(self.db.DBox(box.x1, box.y1, box.x2, box.y2))
        return box

    def box(self, layer, box):
        return self.rect(layer, box.x1, box.y1, box.x2, box.y2)

    def vias(self, via, box):
        """Ask for vias over a box; write() fills every asked area on one grid, so areas may overlap."""
        size, space, enclosure = VIA_RULES[via]
        inner = box.grown(-enclosure)
        if inner.width < size - 1e-6 or inner.height < size - 1e-6:
            fail(f"no room for {via} in {box}")
        self.via_areas.setdefault((via, self.top.cell_index()), []).append(inner)

    def fill_vias(self):
        """Centre an array in every asked area and drop each via too near one already placed."""
        db = self.db
        for (via, cell_index), boxes in self.via_areas.items():
            size, space, _ = VIA_RULES[via]
            pitch = size + space
            cell = self.layout.cell(cell_index)
            layer = self.layer(LAYERS[via])
            side, gap = int(round(size * 1000)), int(round(space * 1000))
            buckets = {}

            def near(box):
                x1, y1, x2, y2 = box
                for bx in range((x1 - gap) // 1000, (x2 + gap) // 1000 + 1):
                    for by in range((y1 - gap) // 1000, (y2 + gap) // 1000 + 1):
                        for other in buckets.get((bx, by), ()):
                            if (x1 < other[2] + gap and other[0] < x2 + gap
                                    and y1 < other[3] + gap and other[1] < y2 + gap):
                                return True
                return False

            def add(box):
                for bx in range(box[0] // 1000, box[2] // 1000 + 1):
                    for by in range(box[1] // 1000, box[3] // 1000 + 1):
                        buckets.setdefault((bx, by), []).append(box)

            for shape in cell.shapes(layer).each():
                b = shape.bbox()
                add((b.left, b.bottom, b.right, b.top))
            new = []
            for inner in sorted(boxes, key=lambda box: box.width * box.height):
                columns = int(math.floor((inner.width - size) / pitch + 1e-6)) + 1
                rows = int(math.floor((inner.height - size) / pitch + 1e-6)) + 1
                x0 = snap(inner.cx - ((columns - 1) * pitch + size) / 2)
                y0 = snap(inner.cy - ((rows - 1) * pitch + size) / 2)
                placed = 0
                for column in range(columns):
                    for row in range(rows):
                        x = int(round((x0 + column * pitch) * 1000))
                        y = int(round((y0 + row * pitch) * 1000))
                        box = (x, y, x + side, y + side)
                        if near(box):
                            continue
                        add(box)
                        new.append(box)
                        placed += 1
                if placed == 0:
                    lx, ly, hx, hy = (int(round(v * 1000)) for v in (inner.x1, inner.y1, inner.x2, inner.y2))
                    covered = any(lx <= o[0] and o[2] <= hx and ly <= o[1] and o[3] <= hy
                                  for key in buckets for o in buckets[key])
                    if not covered:
                        fail(f"no {via} fits in {inner} beside the vias already there")
            for box in new:
                cell.shapes(layer).insert(db.Box(*box))

    def stack(self, box, bottom, top):
        """Metal on every layer from bottom to top over the box, joined by via arrays."""
        first, last = METALS.index(bottom), METALS.index(top)
        for index in range(first, last + 1):
            self.box(METALS[index], box)
        for index in range(first, last):
            self.vias(VIAS[METALS[index]], box)
        return box

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                fail(f"the SG13_dev PCell {name} did not draw with {params}")
            if cell.bbox().empty():
                fail(f"the SG13_dev PCell {name} drew nothing with {params}")
            self.pcells[key] = cell
        return self.pcells[key]

    def shapes_of(self, cell, layer):
        region = self.db.Region(cell.begin_shapes_rec(self.layer(LAYERS[layer])))
        boxes = [Box(*(v * self.layout.dbu for v in (b.left, b.bottom, b.right, b.top)))
                 for b in (p.bbox() for p in region.merged().each())]
        return boxes

    def place(self, cell, x, y, mirror_x=False):
        """Place a PCell with its origin at (x, y); mirror_x flips it left to right."""
        trans = self.db.DTrans(self.db.DTrans.M90 if mirror_x else self.db.DTrans.R0, self.db.DVector(snap(x), snap(y)))
        self.top.insert(self.db.DCellInstArray(cell.cell_index(), trans))

    def label(self, layer, text, box, port=True):
        """A label on a metal, as a pin shape for a port and as text for an inner net."""
        spec = PIN_LAYERS[layer] if port else TEXT_LAYERS[layer]
        if port:
            self.rect(spec, box.x1, box.y1, box.x2, box.y2)
        where = self.db.DTrans(self.db.DVector(snap(box.cx), snap(box.cy)))
        self.top.shapes(self.layer(spec)).insert(self.db.DText(text, where))
        self.labels.append((text, layer, box))

    def write(self, ports):
        missing = [port for port in ports if port not in {text for text, _, _ in self.labels}]
        if missing:
            fail(f"no label for the ports {', '.join(missing)}")
        self.fill_vias()
        path = output_folder() / f"{self.name}.gds"
        self.layout.write(str(path))
        print(f"wrote {path}")
        return path


# Transistors

class Device:
    """A MOS PCell placed in a row: its strips, gates and outline in top-cell um."""

    def __init__(self, canvas, name, kind, w, l, fingers, nets):
        self.canvas, self.name, self.kind = canvas, name, kind
        self.w, self.l, self.fingers, self.nets = w, l, fingers, nets
        self.cell = canvas.pcell("nmos" if kind == "n" else "pmos",
                                 {"w": f"{w:g}u", "l": f"{l:g}u", "ng": fingers})
        finger = w / fingers
        if finger < 0.3 and abs(round(finger / 0.01) * 0.01 - finger) > 1e-9:
            fail(f"{name}: a finger of {finger:g} um under 0.3 um must be a multiple of 10 nm")
        self.strips = sorted(canvas.shapes_of(self.cell, "Metal1"), key=lambda b: b.x1)
        self.gates = sorted(canvas.shapes_of(self.cell, "GatPoly"), key=lambda b: b.x1)
        self.active = canvas.shapes_of(self.cell, "Activ")
        contacts = canvas.shapes_of(self.cell, "Cont")
        if len(self.strips) != fingers + 1 or len(self.gates) != fingers or not contacts or not self.active:
            fail(f"{name}: the {self.cell.name} PCell drew {len(self.strips)} strips, "
                 f"{len(self.gates)} gates and {len(contacts)} contacts for {fingers} fingers")
        self.outline = Box(*(v * canvas.layout.dbu for v in (self.cell.bbox().left, self.cell.bbox().bottom,
                                                              self.cell.bbox().right, self.cell.bbox().top)))
        self.x = self.y = 0.0

    def place(self, x, y):
        self.x, self.y = x, y
        self.canvas.place(self.cell, x, y)

    def strip(self, index):
        return self.strips[index].moved(self.x, self.y)

    def gate(self, index):
        return self.gates[index].moved(self.x, self.y)

    @property
    def active_box(self):
        box = self.active[0]
        for other in self.active[1:]:
            box = box.union(other)
        return box.moved(self.x, self.y)

    def terminals(self):
        """(net, strip box) for every source or drain strip, drain first."""
        d, s = self.nets["d"], self.nets["s"]
        return [(d if index % 2 == 0 else s, self.strip(index)) for index in range(len(self.strips))]


class Tap:
    """A ptap1 or ntap1 PCell standing in a row like a device."""

    def __init__(self, canvas, kind, net, size=1.0):
        self.canvas, self.kind, self.net = canvas, kind, net
        self.cell = canvas.pcell("ptap1" if kind == "n" else "ntap1", {"w": f"{size:g}u", "l": f"{size:g}u"})
        self.metal = canvas.shapes_of(self.cell, "Metal1")[0]
        bbox = self.cell.bbox()
        self.outline = Box(bbox.left / 1000, bbox.bottom / 1000, bbox.right / 1000, bbox.top / 1000)
        self.x = self.y = 0.0

    def place(self, x, y):
        self.x, self.y = x, y
        self.canvas.place(self.cell, x, y)

    @property
    def box(self):
        return self.metal.moved(self.x, self.y)


def gate_strap(canvas, device):
    """Poly under the active joining every gate, contacted per finger, with a Metal1 bar over it."""
    active_bottom = device.active_box.y1
    strap_top = active_bottom - 0.18
    strap_bottom = strap_top - 0.38
    gates = [device.gate(index) for index in range(device.fingers)]
    for gate in gates:
        if gate.y1 > strap_top:
            canvas.rect("GatPoly", gate.x1, strap_top, gate.x2, gate.y1 + 0.01)
    left = min(min(g.x1 for g in gates), gates[0].cx - 0.18)
    right = max(max(g.x2 for g in gates), gates[-1].cx + 0.18)
    canvas.rect("GatPoly", left, strap_bottom, right, strap_top)
    for gate in gates:
        canvas.rect("Cont", gate.cx - 0.08, strap_bottom + 0.11, gate.cx + 0.08, strap_bottom + 0.27)
    return canvas.rect("Metal1", left, strap_bottom, right, strap_top - 0.02)


def via_column(canvas, via, x, y1, y2):
    size = VIA_RULES[via][0]
    count = int((y2 - y1 - size) / 0.48 + 1e-6) + 1
    if count < 1 or y2 - y1 < size:
        fail(f"no room for a {via} column between y {y1:g} and {y2:g}")
    start = (y1 + y2) / 2 - ((count - 1) * 0.48 + size) / 2
    for index in range(count):
        y = snap(start + index * 0.48)
        canvas.rect(via, x - size / 2, y, x + size / 2, y + size)


class BottomSwitch:
    """A many-fingered nfet whose drains and sources meet in Metal3 and Metal4 bars over its two halves."""

    def __init__(self, canvas, name, w, l, fingers, centre_x, y, source_up):
        self.device = Device(canvas, name, "n", w, l, fingers, {"d": "drain", "g": "gate", "s": "source"})
        device = self.device
        device.place(centre_x - device.outline.cx, y)
        active = device.active_box
        middle = active.cy
        upper = Box(active.x1, middle + 0.3, active.x2, active.y2 + 0.6)
        lower = Box(active.x1, active.y1 - 0.6, active.x2, middle - 0.3)
        self.drain, self.source = (lower, upper) if source_up else (upper, lower)
        self.active = active
        for net, strip in device.terminals():
            bar = self.drain if net == "drain" else self.source
            canvas.rect("Metal1", strip.cx - 0.13, strip.y1, strip.cx + 0.13, strip.y2)
            canvas.rect("Metal2", strip.cx - 0.13, min(strip.y1, bar.y1), strip.cx + 0.13, max(strip.y2, bar.y2))
            via_column(canvas, "Via1", strip.cx, strip.y1 + 0.05, strip.y2 - 0.05)
            via_column(canvas, "Via2", strip.cx, bar.y1 + 0.05, bar.y2 - 0.05)
        for bar in (self.drain, self.source):
            canvas.box("Metal3", bar)
            canvas.box("Metal4", bar)
            canvas.vias("Via3", bar)
        self.gate = gate_strap(canvas, device)
        self.outline = device.outline.moved(device.x, device.y)


TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
SPINE_PITCH = 0.8
SPINE_WIDTH = 0.36


class SwitchBlock:
    """Rows of small transistors whose terminals run in Metal1 to Metal2 tracks and from there to Metal3 spines.

    Each row has a track channel above it for the sources and drains and one below it for the gates.
    Every net has one Metal3 spine, at the right of the rows, or over the rows for a local net. A stub net has
    no spine: its track stops just past its strips, and stub_vias holds where each stub takes a Via2.
    """

    def __init__(self, canvas, rows, x0, y0, spine_order=None, first=(), shields=None, local=(), stubs=(),
                 align_right=False, join_strips=False):
        self.canvas = canvas
        self.rows = rows
        self.x0, self.y0 = x0, y0
        self.spine_order = spine_order or []
        self.first = list(first)
        self.shields = shields or {}
        self.local = list(local)
        self.stubs = list(stubs)
        self.stub_vias = {}
        self.align_right = align_right
        self.join_strips = join_strips
        self.spines = {}

    def build(self):
        canvas = self.canvas
        y = self.y0
        widths = [sum(item.outline.width + 0.5 for item in items) for _, items in self.rows]
        right = self.x0
        placed_rows = []
        for (kind, items), width in zip(self.rows, widths):
            gate_nets = []
            for item in items:
                if isinstance(item, Device):
                    gate_nets.append(item.nets["g"])
            gate_nets = list(dict.fromkeys(gate_nets))
            sd_nets = []
            for item in items:
                if isinstance(item, Device):
                    sd_nets += [net for net, _ in item.terminals()]
                else:
                    sd_nets.append(item.net)
            sd_nets = list(dict.fromkeys(sd_nets))
            sd_nets = [net for net in self.first if net in sd_nets] + [net for net in sd_nets if net not in self.first]

            # Leave a gate channel under the row
            gate_tracks = {net: y + 0.4 + index * TRACK_PITCH for index, net in enumerate(gate_nets)}
            row_bottom = y + 0.4 + len(gate_nets) * TRACK_PITCH + 0.6
            active_bottom = row_bottom + 0.6

            # Place the row
            x = self.x0 + (max(widths) - width if self.align_right else 0.0)
            for item in items:
                item.place(x - item.outline.x1, active_bottom)
                x += item.outline.width + 0.5
            right = max(right, x)
            row_top = active_bottom + max(item.outline.y2 for item in items) + 0.3

            # Stack the source and drain tracks, a shield track on each open side of a shielded net
            # Two shielded nets with one shield share the shield track between them.
            slots = []
            for index, net in enumerate(sd_nets):
                shield = self.shields.get(net)
                previous = slots[-1] if slots else None
                after_shield = isinstance(previous, tuple) and self.shields[previous[1]] == shield
                if shield and previous is not None and previous != shield and not after_shield:
                    slots.append(("shield", net))
                slots.append(net)
                if shield and (index + 1 == len(sd_nets) or sd_nets[index + 1] != shield):
                    slots.append(("shield", net))
            tracks = {slot: row_top + 0.5 + index * TRACK_PITCH for index, slot in enumerate(slots)}
            sd_tracks = {net: tracks[net] for net in sd_nets}
            shield_tracks = [(track, slot[1]) for slot, track in tracks.items() if isinstance(slot, tuple)]
            y = row_top + 0.5 + len(slots) * TRACK_PITCH + 0.4
            placed_rows.append((kind, items, gate_tracks, sd_tracks, shield_tracks, active_bottom))

        self.top = y
        spine_nets = []
        for kind, items, gate_tracks, sd_tracks, _, _ in placed_rows:
            spine_nets += list(gate_tracks) + list(sd_tracks)
        spine_nets = [net for net in dict.fromkeys(self.spine_order + spine_nets)
                      if net not in self.local and net not in self.stubs]
        self.spine_x = {net: right + 0.6 + index * SPINE_PITCH for index, net in enumerate(spine_nets)}
        self.right = right + 0.6 + len(spine_nets) * SPINE_PITCH
        spans = {net: [] for net in spine_nets + self.local}

        # Set local spines over the rows, clear of every shielded net's strips
        risers = [self.risers(items) for _, items, _, _, _, _ in placed_rows]
        shielded = [strip.x1 for row in risers for net, strip, _ in row if net in self.shields]
        limit = min(shielded, default=right) - 0.8
        for index, net in enumerate(self.local):
            self.spine_x[net] = limit - index * SPINE_PITCH

        for (kind, items, gate_tracks, sd_tracks, shield_tracks, active_bottom), row_risers in zip(placed_rows, risers):
            # Strap each device's gates and run Metal1 down to its track
            starts = {}
            for item in items:
                if not isinstance(item, Device):
                    continue
                strap = gate_strap(canvas, item)
                track = gate_tracks[item.nets["g"]]
                stub_x = item.gate(0).cx
                canvas.rect("Metal1", stub_x - 0.15, track - 0.2, stub_x + 0.15, strap.y1 + 0.01)
                self.track_via(stub_x, track)
                starts.setdefault(item.nets["g"], []).append(stub_x)
            for net, track in gate_tracks.items():
                xs = starts.get(net, [])
                self.track(net, track, xs, spans)

            # Run sources and drains up to their tracks in Metal1
            starts = {}
            for net, strip, is_tap in row_risers:
                track = sd_tracks[net]
                if is_tap:
                    canvas.rect("Metal1", strip.cx - 0.15, strip.y1, strip.cx + 0.15, track + 0.2)
                else:
                    canvas.rect("Metal1", strip.x1, strip.y1, strip.x2, track + 0.2)
                    canvas.rect("Metal1", strip.cx - 0.13, track - 0.2, strip.cx + 0.13, track + 0.2)
                self.track_via(strip.cx, track)
                starts.setdefault(net, []).append(strip.cx)
            # End each stub just past its last strip
            reach = dict(self.spine_x)
            for net in self.stubs:
                if net in starts:
                    x_via = max(starts[net]) + 0.4
                    canvas.rect("Metal2", min(starts[net]) - 0.2, sd_tracks[net] - TRACK_WIDTH / 2, x_via + 0.3,
                                sd_tracks[net] + TRACK_WIDTH / 2)
                    canvas.rect("Via2", x_via - 0.095, sd_tracks[net] - 0.095, x_via + 0.095, sd_tracks[net] + 0.095)
                    self.stub_vias.setdefault(net, []).append((x_via, sd_tracks[net]))
                    reach[net] = x_via + 0.3 - SPINE_WIDTH / 2

            # Stretch a shield net's own track over the net that it shields
            for net, track in sd_tracks.items():
                if net in self.stubs:
                    continue
                extra = []
                for shielded, shield in self.shields.items():
                    if shield == net and shielded in starts:
                        extra += [min(starts[shielded]) - 0.5, reach[shielded]]
                self.track(net, track, starts.get(net, []), spans, extra)

            # Ground each shield track on its spine
            for track, shielded in shield_tracks:
                shield = self.shields[shielded]
                x1 = min(starts[shielded]) - 0.5
                x2 = max(reach[shielded], self.spine_x[shield]) + SPINE_WIDTH / 2
                canvas.rect("Metal2", x1, track - TRACK_WIDTH / 2, x2, track + TRACK_WIDTH / 2)
                x_spine = self.spine_x[shield]
                canvas.rect("Via2", x_spine - 0.095, track - 0.095, x_spine + 0.095, track + 0.095)
                spans[shield].append(track)

            # Cover the pfets with one well
            if kind == "p":
                boxes = [item.outline.moved(item.x, item.y) for item in items]
                well = boxes[0]
                for other in boxes[1:]:
                    well = well.union(other)
                canvas.rect("NWell", well.x1 - 0.1, well.y1, well.x2 + 0.1, well.y2)

        # Record each net's spine span
        for net, ys in spans.items():
            if not ys:
                continue
            x = self.spine_x[net]
            self.spines[net] = [x, min(ys), max(ys)]
        return self

    def risers(self, items):
        """(net, strip, is_tap) for every strip that needs its own riser. With join_strips, two facing strips
        of one net on neighbouring devices are joined by a Metal1 bar, and only the left one rises."""
        found = []
        previous = None
        for item in items:
            if not isinstance(item, Device):
                found.append((item.net, item.box, True))
                previous = None
                continue
            terminals = item.terminals()
            for index, (net, strip) in enumerate(terminals):
                if index == 0 and self.join_strips and previous is not None and previous[0] == net:
                    left = previous[1]
                    y1, y2 = max(left.y1, strip.y1), min(left.y2, strip.y2)
                    if y2 - y1 >= 0.16:
                        self.canvas.rect("Metal1", left.x2 - 0.01, y1, strip.x1 + 0.01, y2)
                        continue
                found.append((net, strip, False))
            previous = terminals[-1]
        return found

    def track_via(self, x, y):
        self.canvas.rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def track(self, net, y, xs, spans, extra=()):
        if not xs:
            return
        x_spine = self.spine_x[net]
        x1 = min(min(xs) - 0.2, x_spine - SPINE_WIDTH / 2, *extra)
        x2 = max(max(xs) + 0.2, x_spine + SPINE_WIDTH / 2, *[x + SPINE_WIDTH / 2 for x in extra])
        self.canvas.rect("Metal2", x1, y - TRACK_WIDTH / 2, x2, y + TRACK_WIDTH / 2)
        self.canvas.rect("Via2", x_spine - 0.095, y - 0.095, x_spine + 0.095, y + 0.095)
        spans[net].append(y)

    def draw_spines(self, ends):
        """Draw each spine from its tracks to the ends asked for (net: list of y) in Metal3."""
        # Give a net that reaches no device a stub at its ends, long enough to hold a port label
        for net, ys in ends.items():
            if net in self.spine_x and net not in self.spines:
                self.spines[net] = [self.spine_x[net], min(ys), max(ys) + 0.5]
        for net, (x, y1, y2) in self.spines.items():
            ys = [y1, y2] + list(ends.get(net, []))
            self.canvas.rect("Metal3", x - SPINE_WIDTH / 2, min(ys) - 0.25, x + SPINE_WIDTH / 2, max(ys) + 0.25)
            self.spines[net] = [x, min(ys), max(ys)]


# Guard ring

def guard_ring(canvas, inner, width=0.8, inward=0.0):
    """A contacted p+ ring around a box, with Metal1 over it; its implant reaches inward to meet what it guards."""
    outer = inner.grown(width)
    sides = (Box(outer.x1, outer.y1, outer.x2, inner.y1), Box(outer.x1, inner.y2, outer.x2, outer.y2),
             Box(outer.x1, inner.y1, inner.x1, inner.y2), Box(inner.x2, inner.y1, outer.x2, inner.y2))
    for index, box in enumerate(sides):
        canvas.box("Activ", box)
        canvas.box("Metal1", box)
        canvas.box("pSD", box.grown(0.03).union(box.grown(inward if index >= 2 else 0, inward if index < 2 else 0)))
        canvas.vias("Cont", box if index < 2 else box.grown(0, -0.3))
    return outer


def via_row(canvas, via, xs, y):
    size = VIA_RULES[via][0]
    for x in xs:
        canvas.rect(via, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# NPN array

NPN_PITCH_X = 5.8
NPN_PITCH_Y = 6.21
NPN_RING = Box(-3.15, -3.13, 3.15, 3.58)


class NpnArray:
    """npn13G2 devices on shared outer rings, with collector and base lanes in Metal3 and Metal4 between columns.

    roles maps a letter to (collector net, base net); any other letter is a dummy with every terminal at vss.
    Letters in outward take the channel on their far side from the middle. A shielded array leaves room for a
    vss lane between the two lanes of a channel (shield_lanes) and takes each base out in Metal1.
    """

    def __init__(self, canvas, grid, roles, x0, y0, dummy_top="Metal4", outward=(), shielded=False):
        self.canvas, self.grid, self.roles = canvas, grid, roles
        self.outward = set(outward)
        self.shielded = shielded
        self.shield_lanes = {}
        self.dummy_top = dummy_top
        self.cell = canvas.pcell("npn13G2", {"Nx": 1, "Ny": 1})
        self.rows, self.columns = len(grid), len(grid[0])
        self.x0, self.y0 = x0, y0
        self.centres = {}
        for i, row in enumerate(grid):
            for j, letter in enumerate(row):
                self.centres[i, j] = (x0 + j * NPN_PITCH_X, y0 + (self.rows - 1 - i) * NPN_PITCH_Y)
        first = self.centres[self.rows - 1, 0]
        last = self.centres[0, self.columns - 1]
        self.outline = Box(first[0] + NPN_RING.x1, first[1] + NPN_RING.y1, last[0] + NPN_RING.x2, last[1] + NPN_RING.y2)
        self.lanes = {}

    def column_x(self, j):
        return self.x0 + j * NPN_PITCH_X

    def row_y(self, i):
        return self.y0 + (self.rows - 1 - i) * NPN_PITCH_Y

    def lane(self, channel, net):
        return self.placed[channel, net]

    def build(self):
        canvas = self.canvas
        centre_column = (self.columns - 1) / 2
        requests = {}
        pending = []
        for (i, j), (x, y) in self.centres.items():
            canvas.place(self.cell, x, y)
            letter = self.grid[i][j]

            # Take the emitter up to Metal4; dummies may stop at Metal2
            via_row(canvas, "Via1", [x - 0.72, x - 0.24, x + 0.24, x + 0.72], y + 1.13)
            via_row(canvas, "Via1", [x - 0.72, x - 0.24, x + 0.24, x + 0.72], y - 1.14)
            if letter not in self.roles:
                canvas.rect("Metal2", x - 0.925, y - 1.28, x + 0.925, y + 1.27)
                if self.dummy_top != "Metal2":
                    canvas.stack(Box(x - 0.7, y - 0.7, x + 0.7, y + 0.65), "Metal2", self.dummy_top)
                    continue
                if j + 1 < self.columns and self.grid[i][j + 1] not in self.roles:
                    canvas.rect("Metal1", x + 0.9, y + 1.01, x + NPN_PITCH_X - 0.9, y + 1.25)
                if j == 0:
                    canvas.rect("Metal1", self.outline.x1 - 0.6, y + 1.01, x - 0.9, y + 1.25)
                if j == self.columns - 1:
                    canvas.rect("Metal1", x + 0.9, y + 1.01, self.outline.x2 + 0.6, y + 1.25)
                continue
            canvas.stack(Box(x - 0.7, y - 0.7, x + 0.7, y + 0.65), "Metal2", "Metal4")

            # Send collector and base to the channel towards the array's middle, or away from it
            side = 1 if j < centre_column - 1e-9 else -1
            if letter in self.outward:
                side = -side
            channel = j if side > 0 else j - 1
            if channel < 0 or channel >= self.columns - 1:
                fail(f"the NPN at row {i}, column {j} has no channel beside it: put dummies round the array")
            collector, base = self.roles[letter]
            nets = requests.setdefault(channel, [])
            for net in (collector, base):
                if net not in nets:
                    nets.append(net)
            canvas.rect("Metal2", x - 0.925, y + 1.01, x + 0.925, y + 1.27)
            canvas.rect("Metal2", x - 0.975, y - 1.28, x + 0.975, y - 1.03)
            pending.append((channel, side, x, y, collector, base))

        # Lay a wide collector lane and a narrow base lane in each channel used, mirrored right of the middle
        placed = {}
        for channel, nets in requests.items():
            boundary = self.column_x(channel) + NPN_PITCH_X / 2
            if len(nets) == 1:
                spans = [(boundary - 1.45, boundary + 1.45)]
            elif len(nets) == 2 and self.shielded:
                spans = [(boundary - 1.5, boundary + 0.05), (boundary + 0.9, boundary + 1.45),
                         (boundary + 0.325, boundary + 0.625)]
            elif len(nets) == 2:
                spans = [(boundary - 1.0, boundary + 0.55), (boundary + 0.95, boundary + 1.45)]
            else:
                fail(f"channel {channel} of the NPN array needs {len(nets)} nets; two fit")
            if channel > centre_column - 0.5 + 1e-9:
                spans = [(2 * boundary - b, 2 * boundary - a) for a, b in spans]
            if len(spans) > len(nets):
                self.shield_lanes[channel] = Box(spans[-1][0], self.outline.y1, spans[-1][1], self.outline.y2)
            for net, (x1, x2) in zip(nets, spans):
                lane = Box(x1, self.outline.y1, x2, self.outline.y2)
                placed[channel, net] = lane
                self.lanes.setdefault(net, []).append(lane)
        self.placed = placed

        for channel, side, x, y, collector, base in pending:
            if collector != base:
                self.collector_pad(placed[channel, collector], side, x, y)
            for net, strip_y, half in ((collector, y + 1.14, 0.13), (base, y - 1.155, 0.125)):
                lane = placed[channel, net]
                edge = x + 0.9 * side
                far = lane.x2 if side > 0 else lane.x1

                xs = []
                position = lane.x1 + 0.3
                while position + 0.095 <= lane.x2 - 0.2:
                    xs.append(position)
                    position += 0.48

                # Take a shielded base out in Metal1, well below the collector pad, and up only under its lane
                if self.shielded and net == base and net != collector:
                    low = y - 1.9
                    canvas.rect("Metal1", min(edge, edge + 0.4 * side), low - 0.15,
                                max(edge, edge + 0.4 * side), y - 1.02)
                    canvas.rect("Metal1", min(edge, far), low - 0.15, max(edge, far), low + 0.15)
                    canvas.rect("Metal2", lane.x1, low - 0.15, lane.x2, low + 0.15)
                    via_row(canvas, "Via1", xs or [lane.cx], low)
                    via_row(canvas, "Via2", xs or [lane.cx], low)
                    continue
                canvas.rect("Metal2", min(edge, far), strip_y - half, max(edge, far), strip_y + half)
                via_row(canvas, "Via2", xs or [lane.cx], strip_y)
        return self

    def draw_lanes(self, extents):
        """Draw each lane in Metal3 and Metal4 from y1 to y2 (net: (y1, y2))."""
        for net, lanes in self.lanes.items():
            y1, y2 = extents.get(net, (self.outline.y1, self.outline.y2))
            for lane in lanes:
                box = Box(lane.x1, min(y1, lane.y1), lane.x2, max(y2, lane.y2))
                self.canvas.box("Metal3", box)
                if lane.width >= 1.0:
                    self.canvas.box("Metal4", Box(box.x1, box.y1, box.x2, box.y2))
                    self.canvas.vias("Via3", Box(box.x1, box.y1 + 0.1, box.x2, box.y2 - 0.1))

    def collector_pad(self, lane, side, x, y):
        """Widen the collector into the channel in Metal1 and Metal2, with via arrays, as far as its lane."""
        canvas = self.canvas
        near = x + side * 1.225
        far = lane.x2 if side > 0 else lane.x1
        x1, x2 = sorted((near, far))
        canvas.rect("Metal1", min(x + side * 0.9, near), y + 1.01, max(x + side * 0.9, near), y + 1.25)

        # Keep a shielded pad well clear of the base strip below it
        bottom = y - 0.5 if self.shielded else y - 1.26
        canvas.rect("Metal1", x1, bottom, x2, y + 1.25)
        bottom = max(bottom, y - 0.79)
        canvas.rect("Metal2", x1, bottom, x2, y + 1.27)
        canvas.vias("Via1", Box(x1, bottom, x2, y + 1.25))
        canvas.vias("Via2", Box(lane.x1, bottom, lane.x2, y + 1.27))

    def draw_lane(self, channel, net, y1, y2):
        lane = self.placed[channel, net]
        box = Box(lane.x1, y1, lane.x2, y2)
        self.canvas.box("Metal3", box)
        if lane.width >= 1.0:
            self.canvas.box("Metal4", box)
            self.canvas.vias("Via3", Box(box.x1, box.y1 + 0.1, box.x2, box.y2 - 0.1))
        return box

    def emitter_stripes(self, y1, y2, top="Metal4"):
        """Metal4 (and Metal5) stripes over each column, from y1 to y2."""
        boxes = []
        for j in range(self.columns):
            x = self.column_x(j)
            box = Box(x - 1.0, y1, x + 1.0, y2)
            self.canvas.box("Metal4", box)
            if top == "Metal5":
                self.canvas.box("Metal5", box)
                self.canvas.vias("Via4", box)
            boxes.append(box)
        return boxes


# MIM capacitor array

CAP_GAP = 2.2


class CapacitorArray:
    """cap_cmim units in rows; neighbours of one letter share their plates."""

    def __init__(self, canvas, rows, unit_w, unit_l, x0, y0):
        self.canvas, self.rows = canvas, rows
        self.unit_w, self.unit_l = unit_w, unit_l
        self.pitch_x, self.pitch_y = unit_w + CAP_GAP, unit_l + CAP_GAP
        self.x0, self.y0 = x0, y0
        self.cell = canvas.pcell("cmim", {"w": f"{unit_w:g}u", "l": f"{unit_l:g}u"})
        self.units = {}
        for i, row in enumerate(rows):
            for j, letter in enumerate(row):
                x = x0 + j * self.pitch_x
                y = y0 + (len(rows) - 1 - i) * self.pitch_y
                self.units[i, j] = (letter, Box(x, y, x + unit_w, y + unit_l))
        width = len(rows[0]) * self.pitch_x - CAP_GAP
        height = len(rows) * self.pitch_y - CAP_GAP
        self.outline = Box(x0 - 0.6, y0 - 0.6, x0 + width + 0.6, y0 + height + 0.6)

    def build(self):
        canvas = self.canvas
        for (i, j), (letter, box) in self.units.items():
            canvas.place(self.cell, box.x1, box.y1)
            for di, dj in ((0, 1), (1, 0)):
                neighbour = self.units.get((i + di, j + dj))
                if neighbour is None or neighbour[0] != letter:
                    continue
                other = neighbour[1]
                if dj:
                    canvas.rect("Metal5", box.x2, box.y1 - 0.6, other.x1, box.y2 + 0.6)
                    canvas.rect("TopMetal1", box.x2 - 0.3, box.y1 + 0.3, other.x1 + 0.3, box.y2 - 0.3)
                else:
                    canvas.rect("Metal5", box.x1 - 0.6, other.y2, box.x2 + 0.6, box.y1)
                    canvas.rect("TopMetal1", box.x1 + 0.3, other.y2 - 0.3, box.x2 - 0.3, box.y1 + 0.3)
        return self

    def bottom_row(self, letter):
        i = len(self.rows) - 1
        return [box for (row, j), (name, box) in sorted(self.units.items()) if row == i and name == letter]

    def top_row(self, letter):
        return [box for (row, j), (name, box) in sorted(self.units.items()) if row == 0 and name == letter]
