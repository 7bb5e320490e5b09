# cb_pair layout

import os
import sys

sys.path.insert(0, os.environ.get("LAYOUT_SRC") or os.path.dirname(os.path.abspath(__file__)))

from common import (TRACK_PITCH, Box, BottomSwitch, Canvas, CapacitorArray, Device, NpnArray,  # noqa: E402
                    SwitchBlock, Tap, count, fail, gate_strap, guard_ring, load_sizing, run, switch)

PORTS = ["vdd", "vss", "vb", "out1", "out2", "prech1", "prech1_b", "base_vdd1_b", "base_gnd1", "base_vb1",
         "base_vb1_b", "prech2", "prech2_b", "base_vdd2_b", "base_gnd2", "base_vb2", "base_vb2_b", "xfer", "xfer_b",
         "bot_gnd", "trim1", "trim1_b", "trim2", "trim2_b"]
SHARED = ["vdd", "vss", "vb", "xfer", "xfer_b"]
SIDE_PORTS = ["out", "prech", "prech_b", "base_gnd", "trim", "trim_b"]
UNUSED = ["base_vdd{k}_b", "base_vb{k}", "base_vb{k}_b"]
TRIM_HEIGHT = 24.37


def side_rows(canvas, sizing):
    """One side's small switches, named as in the schematic without the side's digit."""
    wn_drv, wp_drv, l_drv = switch(sizing, "base_driver", "wn_um", "wp_um", "l_um")
    wn_col, wp_col, l_col = switch(sizing, "base_col", "wn_um", "wp_um", "l_um")
    wn_cm, wp_cm, l_cm = switch(sizing, "base_col_mid", "wn_um", "wp_um", "l_um")
    w_gnd, l_gnd = switch(sizing, "base_gnd", "w_um", "l_um")
    wn_gm, wp_gm, l_gm = switch(sizing, "base_gnd_mid", "wn_um", "wp_um", "l_um")
    w_pre, l_pre = switch(sizing, "precharge", "w_um", "l_um")
    wn_pm, wp_pm, l_pm = switch(sizing, "precharge_mid", "wn_um", "wp_um", "l_um")
    wn_tr, wp_tr, l_tr = switch(sizing, "transfer", "wn_um", "wp_um", "l_um")
    wn_tm, wp_tm, l_tm = switch(sizing, "transfer_mid", "wn_um", "wp_um", "l_um")

    def fet(name, kind, w, l, d, g, s, entry):
        fingers = int(sizing["switch"][entry].get("fingers", 1))
        return Device(canvas, name, kind, w, l, fingers, {"d": d, "g": g, "s": s})

    tall = [Tap(canvas, "n", "vss"),
            fet("MBCBn", "n", wn_col, l_col, "b", "base_gnd", "bm", "base_col"),
            fet("MBCAn", "n", wn_col, l_col, "bm", "base_gnd", "c", "base_col"),
            Tap(canvas, "n", "vss")]
    nrow = [Tap(canvas, "n", "vss"),
            fet("MWDn", "n", wn_drv, l_drv, "win_b", "base_gnd", "vss", "base_driver"),
            fet("MBGB", "n", w_gnd, l_gnd, "vss", "win_b", "gm", "base_gnd"),
            fet("MBGA", "n", w_gnd, l_gnd, "gm", "win_b", "b", "base_gnd"),
            fet("MBCMn", "n", wn_cm, l_cm, "bm", "win_b", "vb", "base_col_mid"),
            fet("MBGMn", "n", wn_gm, l_gm, "vb", "base_gnd", "gm", "base_gnd_mid"),
            fet("MPMn", "n", wn_pm, l_pm, "pm", "prech_b", "vb", "precharge_mid"),
            fet("MTMn", "n", wn_tm, l_tm, "vb", "xfer_b", "tm", "transfer_mid"),
            fet("MTBn", "n", wn_tr, l_tr, "out", "xfer", "tm", "transfer"),
            fet("MTAn", "n", wn_tr, l_tr, "tm", "xfer", "c", "transfer"),
            Tap(canvas, "n", "vss")]
    prow = [Tap(canvas, "p", "vdd"),
            fet("MWDp", "p", wp_drv, l_drv, "win_b", "base_gnd", "vdd", "base_driver"),
            fet("MBGMp", "p", wp_gm, l_gm, "gm", "win_b", "vb", "base_gnd_mid"),
            fet("MBCBp", "p", wp_col, l_col, "b", "win_b", "bm", "base_col"),
            fet("MPMp", "p", wp_pm, l_pm, "pm", "prech", "vb", "precharge_mid"),
            fet("MTMp", "p", wp_tm, l_tm, "vb", "xfer", "tm", "transfer_mid"),
            fet("MBCMp", "p", wp_cm, l_cm, "vb", "base_gnd", "bm", "base_col_mid"),
            fet("MBCAp", "p", wp_col, l_col, "bm", "win_b", "c", "base_col"),
            fet("MPB", "p", w_pre, l_pre, "c", "prech_b", "pm", "precharge"),
            fet("MPA", "p", w_pre, l_pre, "pm", "prech_b", "vdd", "precharge"),
            fet("MTBp", "p", wp_tr, l_tr, "out", "xfer_b", "tm", "transfer"),
            fet("MTAp", "p", wp_tr, l_tr, "tm", "xfer_b", "c", "transfer"),
            Tap(canvas, "p", "vdd")]
    return [("n", tall), ("n", nrow), ("p", prow)]


def add_trim_switch(canvas, sizing, rows):
    """Put the lower plate's switches at the right end of the n and p rows, each t strip last before the tap."""
    w_gnd, l_gnd = switch(sizing, "trim_ground", "w_um", "l_um")
    wn_mid, wp_mid, l_mid = switch(sizing, "trim_ground_mid", "wn_um", "wp_um", "l_um")
    w_pre, l_pre = switch(sizing, "trim_precharge", "w_um", "l_um")

    def fingers(entry):
        return int(sizing["switch"][entry].get("fingers", 1))

    devices = {
        "n": [Device(canvas, "MRGMn", "n", wn_mid, l_mid, fingers("trim_ground_mid"),
                     {"d": "vb", "g": "trim_b", "s": "gt"}),
              Device(canvas, "MRGB", "n", w_gnd, l_gnd, fingers("trim_ground"), {"d": "vss", "g": "trim", "s": "gt"}),
              Device(canvas, "MRGA", "n", w_gnd, l_gnd, fingers("trim_ground"), {"d": "gt", "g": "trim", "s": "t"})],
        "p": [Device(canvas, "MRGMp", "p", wp_mid, l_mid, fingers("trim_ground_mid"),
                     {"d": "vb", "g": "trim", "s": "gt"}),
              Device(canvas, "MRP", "p", w_pre, l_pre, fingers("trim_precharge"),
                     {"d": "pm", "g": "prech_b", "s": "t"})],
    }
    for kind, items in rows[1:]:
        if not isinstance(items[-1], Tap):
            fail(f"the {kind} row does not end in a tap for the trim switches to stand against")
        items[-1:-1] = devices.pop(kind)
    return rows


def trim_spines(order):
    """The trim switch's nets in the spine order, nearest the rows. t has no spine."""
    return ["gt", "trim", "trim_b"] + order


def check_patterns(rows, bjt, units):
    """The routing below is written for one NPN a side in the middle of the array, side 1 left of side 2,
    and for capacitor rows with side 1's units at both ends and side 2's in the middle."""
    for letter in "AB":
        if count(rows, letter) != units:
            fail(f"capacitor rows hold {count(rows, letter)} units of {letter}; the schematic has {units}")
        if count(bjt, letter) != 1:
            fail(f"bjt_array holds {count(bjt, letter)} NPNs of {letter}; this generator routes one a side")
    active = [i for i, row in enumerate(bjt) if "A" in row or "B" in row]
    if len(active) != 1 or active[0] in (0, len(bjt) - 1):
        fail(f"bjt_array {bjt} must have one inner row with the active NPNs")
    row = bjt[active[0]]
    middle = len(row) // 2
    if len(row) % 2 or row[middle - 1:middle + 1] != "AB" or set(row) - set("ABD"):
        fail(f"bjt_array row {row!r} must be dummies with AB in its middle")
    for pattern in rows:
        b_units = [j for j, letter in enumerate(pattern) if letter == "B"]
        if not b_units or pattern[0] != "A" or pattern[-1] != "A" or \
                any(pattern[j] != "B" for j in range(b_units[0], b_units[-1] + 1)):
            fail(f"capacitor row {pattern!r} must hold side 2 in one block between side 1's ends")
        if len(pattern) % 2 or pattern != pattern[::-1]:
            fail(f"capacitor row {pattern!r} must be symmetric with an even length")
    return active[0]


def build():
    sizing = load_sizing()
    capacitor = sizing["capacitor"]
    rows = capacitor["rows"]
    bjt = sizing["bjt_array"]
    units = int(capacitor["units"])
    active_row = check_patterns(rows, bjt, units)
    w_bot, l_bot, fingers_bot = switch(sizing, "bottom", "w_um", "l_um", "fingers")
    w_join, l_join = switch(sizing, "bottom_join", "w_um", "l_um")
    unit_w, unit_l = capacitor["unit_w_um"], capacitor["unit_l_um"]
    pitch_x = unit_w + 2.2
    columns = len(rows[0])
    width = columns * pitch_x - 2.2
    first_b = rows[-1].index("B")
    inner_a_x2 = -width / 2 + (first_b - 1) * pitch_x + unit_w
    if inner_a_x2 > -40.0:
        fail("side 1's inner capacitor column comes too near the middle for the switches under it")

    canvas = Canvas("cb_pair")

    # Draw the NPN array with side 1's lanes in the middle channel and side 2's in the next one out
    bjt_columns = len(bjt[0])
    x0 = -(bjt_columns - 1) * 2.9
    array = NpnArray(canvas, bjt, {"A": ("c1", "b1"), "B": ("c2", "b2")}, x0, 0.0, dummy_top="Metal2",
                     outward="B", shielded=True).build()
    ring = guard_ring(canvas, array.outline.grown(0.5), inward=0.5)
    active_y = array.row_y(active_row)
    x_a = array.column_x(bjt[active_row].index("A"))
    x_b = array.column_x(bjt[active_row].index("B"))
    channel_1 = bjt[active_row].index("A")
    channel_2 = bjt[active_row].index("B")
    y_stack = (ring.y2 + 12.7, ring.y2 + 17.7)
    jog_y = {"c1": ring.y1 - 1.6, "b1": ring.y1 - 2.9, "c2": ring.y1 - 1.6, "b2": ring.y1 - 2.9}
    y_shield = ring.y1 - 2.25
    lanes = {}
    for channel, c_net, b_net in ((channel_1, "c1", "b1"), (channel_2, "c2", "b2")):
        lanes[c_net] = array.draw_lane(channel, c_net, jog_y[c_net] - 0.4, y_stack[0] + 0.5)
        lanes[b_net] = array.draw_lane(channel, b_net, jog_y[b_net] - 0.4, active_y + 0.3)
    x_reach = lanes["c2"].x1 - 0.5
    for net, reach in (("c1", (lanes["c1"].x1, x_reach - 1.8)), ("c2", (x_reach, ring.x2 - 0.2))):
        lane = lanes[net]
        upper = Box(lane.x1, active_y + 3.6, lane.x2, y_stack[0] + 0.5)
        canvas.box("Metal5", upper)
        canvas.vias("Via4", upper)
        wide = Box(reach[0], ring.y2 + 0.5, reach[1], y_stack[0] + 0.5)
        canvas.stack(wide, "Metal3", "Metal5")

    # Run side 1's emitter up into a block over the dummies on its left, side 2's down to its switch
    band = (ring.y2 + 3.35, ring.y2 + 11.7)
    a_block = Box(array.outline.x1 + 1.6, active_y - 0.7, x_a + 0.8, band[1])
    if a_block.x2 > lanes["c1"].x1 - 0.5:
        fail("side 1's emitter block runs into its collector lane")
    for layer in ("Metal3", "Metal4", "Metal5"):
        canvas.box(layer, a_block)
    canvas.vias("Via3", a_block)
    canvas.vias("Via4", a_block)
    canvas.stack(Box(a_block.x1 + 0.2, ring.y2 - 0.8, a_block.x2 - 0.2, ring.y2), "Metal1", "Metal4")
    mbot2_top = ring.y1 - 4.6
    b_stripe = Box(x_b - 1.0, mbot2_top, x_b + 1.0, active_y + 0.65)
    if b_stripe.x1 < lanes["b1"].x2 + 0.45 or b_stripe.x2 > min(lanes["c2"].x1, lanes["b2"].x1) - 0.45:
        fail("side 2's emitter stripe runs into a lane")
    for layer in ("Metal3", "Metal4", "Metal5"):
        canvas.box(layer, b_stripe)
    canvas.vias("Via3", b_stripe)
    canvas.vias("Via4", Box(b_stripe.x1, mbot2_top + 1.0, b_stripe.x2, b_stripe.y2))

    # Join the two sides' grounds at one point, a Metal5 bridge over side 1's collector lane
    # The vss label goes on the bridge because the RC netlist joins every NPN emitter to the node
    # of the label; a label far away would put that wiring into both discharge loops.
    bridge = Box(a_block.x2 - 1.0, active_y + 1.0, b_stripe.x2, active_y + 3.0)
    canvas.box("Metal5", bridge)
    canvas.rect("Metal5", b_stripe.x1, b_stripe.y2 - 0.5, b_stripe.x2, bridge.y2)
    canvas.label("Metal5", "vss", Box(bridge.cx - 0.5, bridge.y1, bridge.cx + 0.5, bridge.y2))

    # Put side 2's bottom switch under the array, sources up
    finger_w = w_bot / fingers_bot
    mbot2 = BottomSwitch(canvas, "MBOT2", w_bot, l_bot, fingers_bot, 0.0, mbot2_top - 0.6 - finger_w, True)
    canvas.box("Metal5", mbot2.drain)
    canvas.vias("Via4", mbot2.drain)

    # Place the capacitors
    y_caps = y_stack[1] + 3.0
    caps = CapacitorArray(canvas, rows, unit_w, unit_l, -width / 2, y_caps).build()
    plates_bottom = caps.outline.y1

    # Run bot2 up the right of the array to side 2's plates
    b_units = [box for (i, j), (letter, box) in caps.units.items() if i == len(rows) - 1 and letter == "B"]
    near_b = [box for box in b_units if box.x1 - 0.6 <= ring.x2 + 1.0 and box.x2 >= ring.x2 + 13.0]
    last_b = max(b_units, key=lambda box: box.x2)
    if not near_b or last_b.x2 - near_b[0].x2 < 20.0:
        fail("side 2's units do not reach far enough right of the NPN array for its riser and trim")
    riser2 = Box(ring.x2 + 1.0, mbot2.drain.y1, near_b[0].x2 + 0.6, plates_bottom + 1.0)
    canvas.stack(riser2, "Metal4", "Metal5")
    canvas.rect("Metal5", mbot2.drain.x1, mbot2.drain.y1, riser2.x2, mbot2.drain.y2)

    # Trim c2 with a plate over the bot2 riser and over a vss plate beyond it
    # Side 1's route round the array gives c1 about 55 fF more than c2 in Magic's extraction, so c2 gets
    # a TopMetal1 plate whose height was set from that extraction; change it with the routing.
    y_top = ring.y2 - 0.6
    vss_plate = Box(riser2.x2 + 1.5, y_top - TRIM_HEIGHT - 1.0, last_b.x2 + 0.6, y_top)
    if vss_plate.y1 < mbot2.drain.y2 + 0.6:
        fail("the trim plate runs into side 2's bottom switch")
    strap = Box(ring.x2 - 0.8, y_top - 4.0, vss_plate.x1 + 2.0, y_top - 1.0)
    canvas.stack(Box(ring.x2 - 0.8, strap.y1, ring.x2, strap.y2), "Metal1", "Metal3")
    canvas.box("Metal3", strap)
    canvas.stack(Box(vss_plate.x1, strap.y1, strap.x2, strap.y2), "Metal3", "Metal5")
    canvas.box("Metal5", vss_plate)
    trims = [Box(riser2.x1 + 0.6, y_top - TRIM_HEIGHT, vss_plate.x2 - 0.6, y_top),
             Box(riser2.x1 + 0.6, y_top - 1.0, riser2.x2 - 0.6, y_stack[1])]

    # Put side 1's bottom switch under its inner units, sources up into the emitter band
    y_switch1 = band[0] - finger_w / 2 - 0.3
    span = Device(canvas, "MBOT1", "n", w_bot, l_bot, fingers_bot, {"d": "d", "g": "g", "s": "s"}).outline.width
    switch1 = BottomSwitch(canvas, "MBOT1", w_bot, l_bot, fingers_bot, inner_a_x2 - 4.0 - span / 2, y_switch1, True)
    if switch1.outline.x1 - 3.0 < caps.outline.x1:
        fail("side 1's bottom switch is wider than the capacitor columns over it")
    tap_x = switch1.outline.x1 - 1.5
    band_box = Box(tap_x, band[0], a_block.x2, band[1])
    for layer in ("Metal3", "Metal4"):
        canvas.box(layer, band_box)
    canvas.vias("Via3", band_box)
    canvas.box("Metal5", switch1.drain)
    canvas.vias("Via4", switch1.drain)
    canvas.rect("Metal5", switch1.drain.x1, switch1.drain.y1, switch1.drain.x2, plates_bottom + 1.0)

    # Tie a substrate tap beside it into the band
    canvas.place(canvas.pcell("ptap1", {"w": "1u", "l": f"{finger_w:g}u"}), tap_x, switch1.active.y1)
    canvas.stack(Box(tap_x + 0.08, band[0], tap_x + 0.92, switch1.active.y2 - 0.16), "Metal1", "Metal3")

    # Take the gate out past the tap to a riser
    gate1 = switch1.gate
    x_gate1 = switch1.outline.x1 - 2.5
    canvas.rect("Metal1", x_gate1 - 0.3, gate1.y1, gate1.x2, gate1.y2)
    canvas.stack(Box(x_gate1 - 0.3, gate1.y1, x_gate1 + 0.3, gate1.y2), "Metal1", "Metal3")

    # Take c1 west to its inner units and c2 straight up
    stack1 = Box(min(-3.5, lanes["c1"].x1), y_stack[0], max(1.0, lanes["c1"].x2), y_stack[1])
    canvas.stack(stack1, "Metal3", "TopMetal1")
    riser_x = inner_a_x2 - 5.9
    canvas.rect("TopMetal1", riser_x, y_stack[0], stack1.x1, y_stack[1])
    canvas.rect("TopMetal1", riser_x, y_stack[0], riser_x + 5.0, y_caps + 2.0)
    stack2 = Box(lanes["c2"].x1 - 1.0, y_stack[0], lanes["c2"].x2 + 2.0, y_stack[1])
    if stack2.x1 - stack1.x2 < 2.0:
        fail("the collector stacks of the two sides come too near")
    canvas.stack(stack2, "Metal3", "TopMetal1")
    canvas.rect("TopMetal1", stack2.x1, y_stack[1] - 0.5, stack2.x2, y_caps + 2.0)
    canvas.rect("TopMetal1", stack2.x2 - 0.5, y_stack[0], trims[1].x1 + 0.5, y_stack[1])
    for trim in trims:
        canvas.box("TopMetal1", trim)

    # Join side 1's outer units round the top: c1 in TopMetal1, bot1 in Metal3 to Metal5 beyond it
    mim_top = max(box.y2 for letter, box in caps.units.values())
    a_units = caps.top_row("A")
    c_strap = canvas.rect("TopMetal1", a_units[0].x1 + 0.3, mim_top + 6.0, a_units[-1].x2 - 0.3, mim_top + 12.0)
    groups = []
    for unit in a_units:
        if groups and unit.x1 - groups[-1][-1].x2 < 2.3:
            groups[-1].append(unit)
        else:
            groups.append([unit])
    for group in groups:
        canvas.rect("TopMetal1", group[0].x1 + 0.3, group[0].y2 - 2.0, group[-1].x2 - 0.3, c_strap.y1 + 0.5)
    for unit in a_units:
        canvas.rect("Metal5", unit.cx - 2.0, unit.y2, unit.cx + 2.0, mim_top + 13.5)
    bot_strap = Box(caps.outline.x1, mim_top + 13.0, caps.outline.x2, mim_top + 33.0)
    canvas.stack(bot_strap, "Metal3", "Metal5")

    # Place the bottom join switch between the plates of the two sides
    join = Device(canvas, "MBJ", "n", w_join, l_join, 1, {"d": "bot1", "g": "xfer", "s": "bot2"})
    join.place(inner_a_x2 - 0.5, y_stack[1] + 0.9)
    drain, source = join.strip(0), join.strip(1)
    x_bot1 = switch1.drain.x2 - 1.0
    x_bot2 = inner_a_x2 + 1.6
    for strip, target in ((drain, x_bot1), (source, x_bot2 + 2.0)):
        canvas.rect("Metal1", strip.cx - 0.13, strip.y1, strip.cx + 0.13, strip.y2)
        canvas.rect("Via1", strip.cx - 0.095, strip.cy - 0.095, strip.cx + 0.095, strip.cy + 0.095)
        x1, x2 = min(strip.cx - 0.15, target), max(strip.cx + 0.15, target)
        canvas.rect("Metal2", x1, strip.cy - 0.2, x2, strip.cy + 0.2)
    canvas.stack(Box(x_bot1, drain.cy - 0.7, x_bot1 + 1.5, drain.cy + 0.7), "Metal2", "Metal5")
    canvas.rect("Metal5", x_bot1, drain.cy - 0.7, x_bot1 + 1.5, plates_bottom + 1.0)
    canvas.stack(Box(x_bot2, source.cy - 0.7, x_bot2 + 2.0, source.cy + 0.7), "Metal2", "Metal5")
    canvas.rect("Metal5", x_bot2, source.cy - 0.7, x_bot2 + 2.0, plates_bottom + 1.0)
    join_gate = gate_strap(canvas, join)
    x_xfer = join.gate(0).cx
    canvas.rect("Metal1", x_xfer - 0.15, join_gate.y1 - 0.6, x_xfer + 0.15, join_gate.y2)
    canvas.rect("Via1", x_xfer - 0.095, join_gate.y1 - 0.5, x_xfer + 0.095, join_gate.y1 - 0.31)
    join_tap = canvas.pcell("ptap1", {"w": "1u", "l": "1u"})
    x_tap = x_bot1 + 2.0
    canvas.place(join_tap, x_tap, band[1] + 0.4)
    canvas.rect("Metal1", x_tap + 0.08, band[1] - 0.6, x_tap + 0.92, band[1] + 1.0)
    canvas.stack(Box(x_tap, band[1] - 0.8, x_tap + 1.0, band[1]), "Metal1", "Metal3")

    # Draw the switch block once for side 1 and mirror it for side 2
    side = canvas.subcell("cb_side")
    previous = canvas.drawing_into(side)
    order = ["win_b", "gm", "pm", "tm", "out", "prech", "prech_b", "base_gnd", "xfer", "xfer_b",
             "vdd", "vb", "vss", "c"]

    # Put c on the lowest track of each row, under a vss track, with its spine next to the vss spine. b and bm
    # get spines over the rows, because a b or bm wire next to c couples the base step onto the sampling node.
    # The lower plate t floats through the hold, and every net beside it reaches the sampling node through the
    # trim capacitor. It leaves each row on a stub between vss tracks and runs to the capacitor in Metal5.
    rows = add_trim_switch(canvas, sizing, side_rows(canvas, sizing))
    block = SwitchBlock(canvas, rows, 0.0, 0.0, spine_order=trim_spines(order), first=["c", "vss", "t"],
                        shields={"c": "vss", "t": "vss"}, local=["bm", "b"], stubs=["t"], align_right=True,
                        join_strips=True).build()
    canvas.drawing_into(previous)
    y_gate_bus = mbot2.gate.y1 - 1.2
    offset_x = -22.0 - block.spine_x["c"]
    offset_y = y_gate_bus - 1.0 - block.top
    if abs(block.spine_x["c"] - block.spine_x["vss"] - 0.8) > 1e-6 or max(order, key=block.spine_x.get) != "c":
        fail("the collector spine is not the last one with the vss spine beside it")
    y_xfer_jog = offset_y + block.top + 0.5

    buses = {net: offset_y - 1.5 - index * 1.2 for index, net in enumerate(SHARED)}
    y_ports = offset_y - 1.5 - len(SHARED) * 1.2 - 1.0
    ends = {net: [buses[net] - offset_y] for net in SHARED}
    ends.update({net: [y_ports - offset_y] for net in SIDE_PORTS})
    ends["c"] = [jog_y["c1"] - offset_y + 0.2]
    ends["b"] = [jog_y["b1"] - offset_y + 0.2]
    ends["vss"].append(y_shield - offset_y + 0.2)
    ends["xfer"].append(y_xfer_jog - offset_y + 0.2)

    # Place the trim capacitor right of the c spine, level with the n row's t stub
    # The t run lies over the vss track that shields that stub, as far as the vss spine.
    trim = sizing["trim_capacitor"]
    trim_w, trim_l = trim["unit_w_um"], trim["unit_l_um"]
    if min(trim_w, trim_l) < 3.0:
        fail(f"the trim capacitor ({trim_w:g} x {trim_l:g} um) is too small for its TopMetal1 feed")
    (x_low, y_low), (x_high, y_high) = sorted(block.stub_vias["t"], key=lambda point: point[1])
    y_run = y_low + TRACK_PITCH
    x_c = block.spine_x["c"]
    middle = max(y_run + 0.6, trim_l / 2 + 0.6)
    c_pad = Box(x_c - 0.18, middle - 0.05, x_c + 1.62, middle + 0.85)
    mim = Box(c_pad.x2 + 1.0, middle - trim_l / 2, c_pad.x2 + 1.0 + trim_w, middle + trim_l / 2)
    if mim.y2 + 0.6 > block.top - 1.5 or mim.y1 - 0.35 > y_run:
        fail(f"the trim capacitor ({trim_w:g} x {trim_l:g} um) is taller than the switch block beside it")
    if mim.x2 + 0.6 + offset_x > -2.0:
        fail(f"the trim capacitor ({trim_w:g} x {trim_l:g} um) reaches the middle of the pair")

    previous = canvas.drawing_into(side)
    block.draw_spines(ends)
    canvas.place(canvas.pcell("cmim", {"w": f"{trim_w:g}u", "l": f"{trim_l:g}u"}), mim.x1, mim.y1)

    # Take t up from both stubs to Metal5 and over to the lower plate
    for x, y in ((x_low, y_low), (x_high, y_high)):
        canvas.stack(Box(x - 0.25, y - 0.25, x + 0.25, y + 0.25), "Metal3", "Metal5")
    canvas.rect("Metal5", x_low - 0.25, y_low - 0.25, x_low + 0.25, y_high + 0.25)
    canvas.rect("Metal5", min(x_low, x_high) - 0.25, y_high - 0.25, max(x_low, x_high) + 0.25, y_high + 0.25)
    canvas.rect("Metal5", x_low - 0.25, y_run - 0.25, mim.x1, y_run + 0.25)

    # Feed the top plate from the c spine in TopMetal1, over the t run
    canvas.stack(c_pad, "Metal3", "Metal5")
    feed = canvas.rect("TopMetal1", c_pad.x1, middle - 0.45, mim.x1 + 1.2, middle + 1.25)
    canvas.vias("TopVia1", Box(c_pad.x1, feed.y1, c_pad.x2, feed.y2))
    for net in SHARED:
        x = block.spine_x[net]
        y = buses[net] - offset_y
        canvas.rect("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    canvas.drawing_into(previous)
    canvas.instance(side, offset_x, offset_y)
    canvas.instance(side, -offset_x, offset_y, mirror_x=True)

    def spine(net, sign):
        return -sign * (block.spine_x[net] + offset_x)

    # Jog the lanes over to the block spines
    for net, spine_net, sign in (("c1", "c", -1), ("b1", "b", -1), ("c2", "c", 1), ("b2", "b", 1)):
        lane = lanes[net]
        y = jog_y[net]
        x = spine(spine_net, sign)
        canvas.rect("Metal2", min(x, lane.x1) - 0.2, y - 0.15, max(x, lane.x2) + 0.2, y + 0.15)
        canvas.vias("Via2", Box(lane.x1, y - 0.15, lane.x2, y + 0.15).grown(0, 0.05))
        canvas.rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # Shield each side's c lane and jog from b with a vss lane and jog between them
    for channel, sign in ((channel_1, -1), (channel_2, 1)):
        shield = array.shield_lanes[channel]
        x = spine("vss", sign)
        canvas.rect("Metal3", shield.x1, y_shield - 0.15, shield.x2, active_y + 0.6)
        canvas.rect("Metal2", min(x, shield.x1) - 0.2, y_shield - 0.15, max(x, shield.x2) + 0.2, y_shield + 0.15)
        for x_via in (x, shield.cx):
            canvas.rect("Via2", x_via - 0.095, y_shield - 0.095, x_via + 0.095, y_shield + 0.095)

    # Run the shared buses under both blocks
    for net, y in buses.items():
        x1, x2 = spine(net, -1), spine(net, 1)
        canvas.rect("Metal4", x1 - 0.3, y - 0.3, x2 + 0.3, y + 0.3)
        if net != "vss":
            canvas.label("Metal4", net, Box(x2 - 0.3, y - 0.3, x2 + 0.3, y + 0.3))

    # Bring xfer from the join switch down in Metal2 and across to the side 1 spine
    x_spine = spine("xfer", -1)
    canvas.rect("Metal2", x_xfer - 0.15, y_xfer_jog - 0.15, x_xfer + 0.15, join_gate.y1 - 0.3)
    canvas.rect("Metal2", min(x_xfer, x_spine) - 0.15, y_xfer_jog - 0.15, max(x_xfer, x_spine) + 0.2, y_xfer_jog + 0.15)
    canvas.rect("Via2", x_spine - 0.095, y_xfer_jog - 0.095, x_spine + 0.095, y_xfer_jog + 0.095)

    # Tie the guard ring down to the vss bus beside the side 2 switch, then along the block tops to the middle
    # The riser comes down in the middle so that it passes over neither trim capacitor.
    y_vss = buses["vss"]
    x_riser = mbot2.outline.x1 - 2.1
    y_jog = offset_y + block.top
    corner = Box(ring.x1, ring.y1, ring.x1 + 0.8, ring.y1 + 0.8)
    canvas.stack(corner, "Metal1", "Metal3")
    canvas.rect("Metal3", x_riser - 0.2, corner.y1, corner.x2, corner.y2)
    canvas.rect("Metal3", x_riser - 0.2, y_jog - 0.2, x_riser + 0.2, corner.y2)
    canvas.rect("Metal3", x_riser - 0.2, y_jog - 0.2, 0.2, y_jog + 0.2)
    canvas.rect("Metal3", -0.2, y_vss - 0.3, 0.2, y_jog + 0.2)
    canvas.rect("Via3", -0.095, y_vss - 0.095, 0.095, y_vss + 0.095)

    # Feed both bottom switch gates from a bot_gnd bus under the side 2 switch
    gate2 = mbot2.gate
    x_gate2 = gate2.x2 + 1.0
    canvas.rect("Metal1", gate2.x1, gate2.y1, x_gate2 + 0.3, gate2.y2)
    canvas.stack(Box(x_gate2 - 0.3, gate2.y1, x_gate2 + 0.3, gate2.y2), "Metal1", "Metal3")
    canvas.rect("Metal4", x_gate1 - 0.3, y_gate_bus - 0.3, x_gate2 + 0.3, y_gate_bus + 0.3)
    for x, top in ((x_gate1, gate1.y2), (x_gate2, gate2.y2)):
        canvas.rect("Metal3", x - 0.3, y_gate_bus - 0.3, x + 0.3, top)
        canvas.rect("Via3", x - 0.095, y_gate_bus - 0.095, x + 0.095, y_gate_bus + 0.095)
    canvas.label("Metal4", "bot_gnd", Box(x_gate2 - 0.3, y_gate_bus - 0.3, x_gate2 + 0.3, y_gate_bus + 0.3))

    # Label each side's ports on their spines, and the ports that reach no device on stubs
    for k, sign in (("1", -1), ("2", 1)):
        for net in SIDE_PORTS:
            x = spine(net, sign)
            name = f"{net[:-2]}{k}_b" if net.endswith("_b") else f"{net}{k}"
            canvas.label("Metal3", name, Box(x - 0.18, y_ports - 0.25, x + 0.18, y_ports + 0.5))
        for index, pattern in enumerate(UNUSED):
            x = sign * (-offset_x + 1.0 + index * 1.0)
            stub = canvas.rect("Metal3", x - 0.18, y_ports - 0.25, x + 0.18, y_ports + 0.75)
            canvas.label("Metal3", pattern.format(k=k), stub)

    # Label the inner nets that the benches probe
    for net in ("c1", "b1", "c2", "b2"):
        lane = lanes[net]
        canvas.label("Metal3", net, Box(lane.x1, active_y + 0.1, lane.x2, active_y + 0.2), port=False)
    for k, sign in (("1", -1), ("2", 1)):
        for net, x, y in (("t", -sign * (x_low + offset_x), offset_y + y_low),
                          ("gt", spine("gt", sign), offset_y + sum(block.spines["gt"][1:]) / 2)):
            canvas.label("Metal3", f"{net}{k}", Box(x - 0.18, y - 0.05, x + 0.18, y + 0.05), port=False)

    canvas.write(PORTS)


if __name__ == "__main__":
    run(build)
