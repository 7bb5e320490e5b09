# vb_branch layout

import os
import sys

sys.path.insert(0, os.environ.get("LAYOUT_SRC") or os.path.dirname(os.path.abspath(__file__)))

from common import (Box, Canvas, CapacitorArray, Device, NpnArray, SwitchBlock, Tap, count, fail,  # noqa: E402
                    guard_ring, load_sizing, run, switch)

PORTS = ["vdd", "vss", "vb", "vb_prech_b", "vb_dis", "vb_dis_b"]


def jog_up(canvas, block, net, y, x_target, top):
    """Run a spine up to y, across in Metal4 to x_target and up a via stack to the top layer."""
    x = block.spine_x[net]
    block.draw_spines({net: [y + 0.3]})
    canvas.rect("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    canvas.rect("Metal4", min(x, x_target) - 0.3, y - 0.3, max(x, x_target) + 0.3, y + 0.3)
    return x_target


def build():
    sizing = load_sizing()
    rows = sizing["vb_capacitor_rows"]
    bjt = sizing["vb_bjt_array"]
    capacitor = sizing["capacitor"]
    if set("".join(rows)) != {"A"}:
        fail(f"vb_capacitor_rows {rows} must hold only A units")
    if set("".join(bjt)) - set("AD") or count(bjt, "A") == 0:
        fail(f"vb_bjt_array {bjt} must hold A and D only, with at least one A")

    canvas = Canvas("vb_branch")

    # Build the switch rows
    w_pre, l_pre = switch(sizing, "vb_precharge", "w_um", "l_um")
    wn, wp, l_em = switch(sizing, "vb_emitter", "wn_um", "wp_um", "l_um")
    pre_fingers = int(sizing["switch"]["vb_precharge"].get("fingers", 1))
    em_fingers = int(sizing["switch"]["vb_emitter"].get("fingers", 1))
    nrow = [Tap(canvas, "n", "vss"),
            Device(canvas, "MEMn", "n", wn, l_em, em_fingers, {"d": "vb", "g": "vb_dis", "s": "ca"})]
    prow = [Tap(canvas, "p", "vdd"),
            Device(canvas, "MPRE", "p", w_pre, l_pre, pre_fingers, {"d": "vb", "g": "vb_prech_b", "s": "vdd"}),
            Device(canvas, "MEMp", "p", wp, l_em, em_fingers, {"d": "vb", "g": "vb_dis_b", "s": "ca"})]
    block = SwitchBlock(canvas, [("n", nrow), ("p", prow)], 0.0, 0.0,
                        spine_order=["vb_prech_b", "vb_dis", "vb_dis_b", "vdd", "ca", "vss", "vb"]).build()

    # Draw the NPN array and its guard ring
    x_array = block.right + 8.0
    array = NpnArray(canvas, bjt, {"A": ("ca", "ca")}, x_array + 3.35, 4.0).build()
    ring = guard_ring(canvas, array.outline.grown(0.5), inward=0.5)

    # Place the capacitors over both
    y_caps = max(ring.y2, block.top) + 9.0
    caps = CapacitorArray(canvas, rows, capacitor["unit_w_um"], capacitor["unit_l_um"], 0.0, y_caps).build()

    # Tie the emitters to the ring and to the bottom plates
    stripes = array.emitter_stripes(ring.y1, caps.outline.y1 + 0.5, top="Metal5")
    for stripe in stripes:
        for y1, y2 in ((ring.y1, ring.y1 + 0.8), (ring.y2 - 0.8, ring.y2)):
            canvas.stack(Box(stripe.x1 + 0.2, y1, stripe.x2 - 0.2, y2), "Metal1", "Metal4")

    # Run the collector lane down to the switches
    y_ca = min(ring.y1, 0.0) - 2.0
    array.draw_lanes({"ca": (y_ca - 0.5, array.outline.y2)})
    x_ca = block.spine_x["ca"]
    block.draw_spines({"ca": [y_ca - 0.4]})
    far = max(lane.x2 for lane in array.lanes["ca"])
    canvas.rect("Metal4", x_ca - 0.3, y_ca - 0.5, far, y_ca + 0.5)
    canvas.vias("Via3", Box(x_ca - 0.25, y_ca - 0.45, x_ca + 0.25, y_ca + 0.45))

    # Join the bottom plates to the vss spine
    y_vss = block.top + 1.5
    x_vss = block.right + 2.5
    jog_up(canvas, block, "vss", y_vss, x_vss, "Metal5")
    canvas.stack(Box(x_vss - 1.0, y_vss - 1.0, x_vss + 1.0, y_vss + 1.0), "Metal4", "Metal5")
    canvas.rect("Metal5", x_vss - 1.0, y_vss, x_vss + 1.0, caps.outline.y1 + 0.5)

    # Join the top plates to the vb spine
    y_vb = block.top + 4.5
    x_vb = block.right - 4.0
    jog_up(canvas, block, "vb", y_vb, x_vb, "TopMetal1")
    canvas.stack(Box(x_vb - 1.4, y_vb - 1.4, x_vb + 1.4, y_vb + 1.4), "Metal4", "TopMetal1")
    first = caps.bottom_row("A")[0]
    canvas.rect("TopMetal1", x_vb - 1.4, y_vb, x_vb + 1.4, first.y1 + 2.0)
    if not (first.x1 + 0.3 <= x_vb - 1.4 and x_vb + 1.4 <= first.x2 - 0.3):
        fail("the vb riser misses the first capacitor's top plate")

    # Label the ports on the spines' lower ends
    y_low = min(y_ca, 0.0) - 3.0
    block.draw_spines({net: [y_low] for net in ["vb_prech_b", "vb_dis", "vb_dis_b", "vdd", "vss", "vb"]})
    # The vss label sits on an emitter stripe because the RC netlist joins every NPN emitter to
    # the node of the label.
    active = next(i for i, row in enumerate(bjt) if "A" in row)
    stripe = stripes[bjt[active].index("A")]
    y = array.row_y(active)
    canvas.label("Metal5", "vss", Box(stripe.x1, y - 0.5, stripe.x2, y + 0.5))
    for net in [port for port in PORTS if port != "vss"]:
        x = block.spine_x[net]
        canvas.label("Metal3", net, Box(x - 0.18, y_low - 0.25, x + 0.18, y_low + 0.75))

    canvas.write(PORTS)


if __name__ == "__main__":
    run(build)
