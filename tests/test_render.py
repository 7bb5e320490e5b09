"""Netlist rendering"""

import re
import subprocess
import sys

import pytest

from drawdown_sizer.render import render_all, render_cell
from drawdown_sizer.sizing import load_sizing

PAIR_PORTS = ("vdd vss vb out1 out2 prech1 prech1_b base_vdd1_b base_gnd1 base_vb1 base_vb1_b "
              "prech2 prech2_b base_vdd2_b base_gnd2 base_vb2 base_vb2_b xfer xfer_b bot_gnd "
              "trim1 trim1_b trim2 trim2_b")


def devices(netlist, model):
    return [line.split() for line in netlist.splitlines() if line.startswith("X") and model in line]


@pytest.fixture
def sizing(root):
    return load_sizing(root / "sizing" / "sky130.toml")


def test_pair_ports_and_devices(sizing):
    netlist = render_cell("cb_pair", sizing, "sizing/sky130.toml")
    assert f".subckt cb_pair {PAIR_PORTS}" in netlist
    capacitors = devices(netlist, "cap_mim_m3_1")
    assert sorted((c[1], c[2]) for c in capacitors) == sorted([("e1", "bot1")] * 8 + [("e2", "bot2")] * 8
                                                              + [("e1", "t1"), ("e2", "t2")])
    pnps = devices(netlist, "pnp_05v5_W3p40L3p40")
    assert [p[1:4] for p in pnps].count(["vss", "b1", "e1"]) == 2
    assert [p[1:4] for p in pnps].count(["vss", "b2", "e2"]) == 2
    assert [p[1:4] for p in pnps].count(["vss", "vdd", "vdd"]) == 14


def test_every_switch_on_a_sampled_node_is_a_t_switch(sizing):
    netlist = render_cell("cb_pair", sizing, "sizing/sky130.toml")
    for mos in devices(netlist, "fet_01v8"):
        drain, source = mos[1], mos[3]
        for node in ("e1", "e2"):
            if node in (drain, source):
                other = source if drain == node else drain
                assert re.fullmatch(r"(pm|tm)[12]", other), f"{mos[0]} joins {node} to {other}"


def test_trim_capacitor_hangs_from_its_own_side(sizing):
    # The lower plate is grounded through a T-switch in the t2 role and set
    # to vdd from the precharge switch's middle node
    netlist = render_cell("cb_pair", sizing, "sizing/sky130.toml")
    mos = {m[0]: m[1:5] for m in devices(netlist, "fet_01v8")}
    for k in (1, 2):
        trim = next(c for c in devices(netlist, "cap_mim_m3_1") if c[0] == f"XCT{k}_0")
        assert trim[1:3] == [f"e{k}", f"t{k}"] and trim[4:] == ["W=6.4", "L=6.4"]
        assert mos[f"XMRGA{k}"] == [f"t{k}", f"trim{k}", f"gt{k}", "vss"]
        assert mos[f"XMRGB{k}"] == [f"gt{k}", f"trim{k}", "vss", "vss"]
        assert mos[f"XMRGM{k}n"][:3] == [f"gt{k}", f"trim{k}_b", "vb"]
        assert mos[f"XMRGM{k}p"][:3] == [f"gt{k}", f"trim{k}", "vb"]
        assert mos[f"XMRP{k}"] == [f"t{k}", f"prech{k}_b", f"pm{k}", "vdd"]


def test_sizes_follow_the_sizing_file(write_sizing):
    sizing = load_sizing(write_sizing('w_um = 50.0\nl_um = 0.15\nfingers = 10', 'w_um = 0.42\nl_um = 0.15'))
    netlist = render_cell("cb_pair", sizing, "test")
    line = next(l for l in netlist.splitlines() if l.startswith("XMBG1 "))
    assert "W=0.42 L=0.15" in line


def test_fingers_split_the_width(sizing):
    netlist = render_cell("cb_pair", sizing, "sizing/sky130.toml")
    fingers = [l.split() for l in netlist.splitlines() if l.startswith("XMBG1_")]
    assert [f[0] for f in fingers] == [f"XMBG1_{i}" for i in range(10)]
    assert {(f[1], f[2], f[3], f[6]) for f in fingers} == {("b1", "base_gnd1", "vss", "W=5")}


def test_each_side_has_its_own_bottom_switch(sizing):
    netlist = render_cell("cb_pair", sizing, "sizing/sky130.toml")
    for k in (1, 2):
        mos = [m for m in devices(netlist, "fet_01v8") if f"bot{k}" in (m[1], m[3])]
        own = [m for m in mos if m[0].startswith(f"XMBOT{k}_")]
        assert len(own) == 48 and {(m[1], m[2], m[3]) for m in own} == {(f"bot{k}", "bot_gnd", "vss")}
        assert [m[0] for m in mos if m not in own] == ["XMBJ"]
    join = next(m for m in devices(netlist, "fet_01v8") if m[0] == "XMBJ")
    assert join[1:4] == ["bot1", "xfer", "bot2"]


def test_ideal_switches_replace_every_mos(sizing):
    real = render_cell("cb_pair", sizing, "sizing/sky130.toml")
    ideal = render_cell("cb_pair", sizing, "sizing/sky130.toml", ideal_switches=True)
    assert "test decks only" in ideal.splitlines()[0]
    assert devices(ideal, "fet_01v8") == []
    switches = [l.split() for l in ideal.splitlines() if l.startswith("S")]
    names = {m[0].split("_")[0][1:] for m in devices(real, "fet_01v8")}
    assert {s[0][1:] for s in switches} == names
    assert all(s[5] == "ideal_switch" for s in switches)
    assert ".model ideal_switch sw vt=0.6" in ideal


def test_branch_ports_and_devices(sizing):
    netlist = render_cell("vb_branch", sizing, "sizing/sky130.toml")
    assert ".subckt vb_branch vdd vss vb vb_prech_b vb_dis vb_dis_b" in netlist
    pnps = devices(netlist, "pnp_05v5_W3p40L3p40")
    assert [p[1:4] for p in pnps].count(["vss", "vss", "ea"]) == 2
    assert len(devices(netlist, "cap_mim_m3_1")) == 8


def test_first_line_names_the_generator(tmp_path, sizing):
    for path in render_all(sizing, "sizing/sky130.toml", tmp_path):
        assert "rendered by drawdown-sizer" in path.read_text().splitlines()[0]


def test_unknown_cell_fails(sizing):
    with pytest.raises(ValueError, match="unknown cell"):
        render_cell("nocell", sizing, "test")


def run_cli(*arguments, cwd):
    return subprocess.run([sys.executable, "-m", "drawdown_sizer.cli", *arguments],
                          cwd=cwd, capture_output=True, text=True)


def test_cli_unknown_kit_fails_clearly(root, tmp_path):
    result = run_cli("render", "--kit", "nokit", "--sizing", str(root / "sizing" / "sky130.toml"),
                     "--out", str(tmp_path), cwd=root)
    assert result.returncode == 2
    assert "sized for kit 'sky130', not 'nokit'" in result.stderr


def test_cli_bad_sizing_keeps_old_netlists(root, tmp_path, write_sizing):
    good = run_cli("render", "--out", str(tmp_path / "out"), cwd=root)
    assert good.returncode == 0, good.stderr
    before = (tmp_path / "out" / "cb_pair.spice").read_text()
    bad = write_sizing("units = 8", "units = 3")
    result = run_cli("render", "--sizing", str(bad), "--out", str(tmp_path / "out"), cwd=root)
    assert result.returncode == 2 and "must be even" in result.stderr
    assert (tmp_path / "out" / "cb_pair.spice").read_text() == before


def test_each_base_has_three_levels(sizing):
    netlist = render_cell("cb_pair", sizing, "sizing/sky130.toml")
    for base in ("b1", "b2"):
        levels = set()
        for mos in devices(netlist, "fet_01v8"):
            drain, source = mos[1], mos[3]
            if base in (drain, source):
                levels.add((mos[5].rsplit("__", 1)[1], source if drain == base else drain))
        assert levels == {("pfet_01v8", "vdd"), ("nfet_01v8", "vss"), ("nfet_01v8", "vb"), ("pfet_01v8", "vb")}


@pytest.fixture
def sg13g2(root):
    return load_sizing(root / "sizing" / "sg13g2.toml")


def sg13g2_mos(netlist):
    return [m for m in devices(netlist, "sg13_lv_") if len(m) >= 6]


def test_sg13g2_pair_keeps_the_sky130_ports(sg13g2):
    netlist = render_cell("cb_pair", sg13g2, "sizing/sg13g2.toml")
    assert f".subckt cb_pair {PAIR_PORTS}" in netlist
    assert "W=8u L=0.13u ng=1" in netlist


def test_sg13g2_npn_has_collector_on_the_capacitor(sg13g2):
    netlist = render_cell("cb_pair", sg13g2, "sizing/sg13g2.toml")
    capacitors = devices(netlist, "cap_cmim")
    assert sorted((c[1], c[2]) for c in capacitors) == sorted([("c1", "bot1")] * 8 + [("c2", "bot2")] * 8
                                                              + [("c1", "t1"), ("c2", "t2")])
    npns = [n[1:5] for n in devices(netlist, "npn13G2")]
    assert npns.count(["c1", "b1", "vss", "vss"]) == 1
    assert npns.count(["c2", "b2", "vss", "vss"]) == 1
    assert npns.count(["vss", "vss", "vss", "vss"]) == 10


def test_sg13g2_every_switch_on_a_held_node_is_a_t_switch(sg13g2):
    # Through the window the base carries the collector's voltage, so it is
    # held like the collector
    netlist = render_cell("cb_pair", sg13g2, "sizing/sg13g2.toml")
    allowed = {"c": r"(pm|tm|bm)", "b": r"(bm|gm)"}
    for mos in sg13g2_mos(netlist):
        drain, source = mos[1], mos[3]
        for k in (1, 2):
            for node, pattern in allowed.items():
                if f"{node}{k}" in (drain, source):
                    other = source if drain == f"{node}{k}" else drain
                    assert re.fullmatch(pattern + str(k), other), f"{mos[0]} joins {node}{k} to {other}"


def test_sg13g2_base_window_gates_are_complementary(sg13g2):
    netlist = render_cell("cb_pair", sg13g2, "sizing/sg13g2.toml")
    gates = {m[0]: m[2] for m in sg13g2_mos(netlist)}
    assert gates["XMWD1n"] == gates["XMWD1p"] == "base_gnd1"
    assert (gates["XMBCA1n"], gates["XMBCA1p"]) == ("base_gnd1", "win1_b")
    assert (gates["XMBCM1n"], gates["XMBCM1p"]) == ("win1_b", "base_gnd1")
    assert gates["XMBGA1"] == gates["XMBGB1"] == "win1_b"


def test_sg13g2_branch_is_a_diode_connected_npn(sg13g2):
    netlist = render_cell("vb_branch", sg13g2, "sizing/sg13g2.toml")
    assert ".subckt vb_branch vdd vss vb vb_prech_b vb_dis vb_dis_b" in netlist
    npns = [n[1:5] for n in devices(netlist, "npn13G2")]
    assert npns.count(["ca", "ca", "vss", "vss"]) == 2
    assert all(c[-2:] == ["W=25.8u", "L=25.8u"] for c in devices(netlist, "cap_cmim"))
