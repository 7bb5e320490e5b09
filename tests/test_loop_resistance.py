"""Loop resistance study"""

import pytest


@pytest.fixture
def study(study_module):
    return study_module("loop_resistance")


def side(k, emitter_ohms):
    # Two capacitor tops joined by 10 ohm and 30 ohm, then one wire to both
    # emitters, so the emitter part is 10 || 30 + emitter_ohms
    return [
        f"X1{k} e{k}__a bot{k}__a sky130_fd_pr__cap_mim_m3_1 w=22 l=22",
        f"X2{k} e{k}__b bot{k}__a sky130_fd_pr__cap_mim_m3_1 w=22 l=22",
        f"R1{k} e{k}__a e{k} 10",
        f"R2{k} e{k}__b e{k} 30",
        f"R3{k} e{k} e{k}__c {emitter_ohms}",
        f"X3{k} vss__q b{k}__a e{k}__c sky130_fd_pr__pnp_05v5_W3p40L3p40",
        f"X4{k} bot{k}__a bot_gnd vss__s{k} vss sky130_fd_pr__nfet_01v8 w=5 l=0.15",
        f"R4{k} vss__q vss__s{k} 2",
        f"X5{k} b{k}__a base_gnd{k} vss__g{k} vss sky130_fd_pr__nfet_01v8 w=5 l=0.15",
        f"R5{k} vss__g{k} vss__q 4k",
    ]


def netlist(first, second):
    return "\n".join([".subckt cb_pair"] + side(1, first) + side(2, second) + [".ends"])


@pytest.mark.parametrize("first, second", [(1, 5), (5, 1)])
def test_parts_against_hand_values(study, first, second):
    parts = study.loop_parts(netlist(first, second))
    print(f"emitter parts {parts[1]['emitter']:.3f} and {parts[2]['emitter']:.3f} ohm")
    assert parts[1]["emitter"] == pytest.approx(7.5 + first, rel=1e-4)
    assert parts[2]["emitter"] == pytest.approx(7.5 + second, rel=1e-4)
    assert parts[1]["collector"] == pytest.approx(2.0, rel=1e-4)
    assert parts[1]["base return"] == pytest.approx(4000.0, rel=1e-4)


def test_capacitance_only_netlist_fails(study):
    text = "\n".join(line for line in netlist(1, 1).splitlines() if not line.startswith("R"))
    with pytest.raises(study.ExtractionError, match="no resistors"):
        study.loop_parts(text)


def test_broken_path_fails(study):
    text = netlist(1, 1).replace("R31 e1 e1__c 1", "R31 e1 e1__x 1")
    with pytest.raises(study.ExtractionError, match="not joined"):
        study.loop_parts(text)


def test_garbled_value_fails(study):
    with pytest.raises(study.ExtractionError, match="unreadable resistance"):
        study.loop_parts(netlist(1, 1).replace("R41 vss__q vss__s1 2", "R41 vss__q vss__s1 two"))
