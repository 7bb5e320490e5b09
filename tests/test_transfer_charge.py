"""Held dVBE against the transferred charge"""

import subprocess

import pytest

from drawdown_sizer.modelcheck import nominal_capacitance
from drawdown_sizer.render import render_all
from drawdown_sizer.sizing import load_sizing


@pytest.fixture
def study(study_module):
    return study_module("transfer_charge")


@pytest.fixture
def ideal(root, tmp_path):
    render_all(load_sizing(root / "sizing" / "sky130.toml"), "test", tmp_path / "ideal", ideal_switches=True)
    return tmp_path / "ideal"


@pytest.fixture(scope="module")
def equal_run(study_module, root, tmp_path_factory):
    """The ideal-switch pair with equal hold levels, run once for the tests that compare with it."""
    folder = tmp_path_factory.mktemp("transfer")
    render_all(load_sizing(root / "sizing" / "sky130.toml"), "test", folder / "ideal", ideal_switches=True)
    return study_module("transfer_charge").run(folder / "ideal", folder / "equal", 0.0, 0)[0], folder / "ideal"


def test_hold_level_needs_the_base_switch(study, root, tmp_path):
    render_all(load_sizing(root / "sizing" / "sg13g2.toml"), "test", tmp_path / "npn")
    with pytest.raises(study.StudyError, match="MBB2"):
        study.raise_hold_level(tmp_path / "npn" / "cb_pair.spice", 0.1)


def test_slow_outputs_needs_the_output_ports(study, tmp_path):
    netlist = tmp_path / "cb_pair.spice"
    netlist.write_text(".subckt cb_pair vdd vss vb outa outb\n.ends cb_pair\n")
    with pytest.raises(study.StudyError, match="out1 and out2"):
        study.slow_outputs(netlist)
    netlist.write_text("* no subcircuit\n")
    with pytest.raises(study.StudyError):
        study.slow_outputs(netlist)


def test_a_run_without_its_study_lines_fails(study, ideal, tmp_path, monkeypatch):
    def quiet_bench(command, **options):
        run = tmp_path / "out" / "run"
        run.mkdir(parents=True, exist_ok=True)
        (run / "discharge.out").write_text("study: state 0 q1 = 1e-13 q2 = -1e-13 held = 0.12\n")
        return subprocess.CompletedProcess(command, 0, "", "")
    monkeypatch.setattr(study.subprocess, "run", quiet_bench)
    (tmp_path / "out").mkdir()
    with pytest.raises(study.StudyError, match="both chop states"):
        study.run(ideal, tmp_path / "out", 0.0, 0)


def test_charge_against_the_held_value(root, equal_run):
    # By hand the floating pair passes C_S/2 times the held difference, where
    # C_S is eight units of 22.2 um grown by 0.15 um at 2 fF/um2 (7.99 pF). The
    # junctions' own charge makes the rest, well under 1 %.
    (held, charge), _ = equal_run
    sizing = load_sizing(root / "sizing" / "sky130.toml")
    cs = nominal_capacitance(sizing["kit"], sizing["capacitor"])
    print(f"held {1e3 * held:.4f} mV, charge {1e15 * charge:.3f} fC, C_S/2 times held {1e15 * cs / 2 * held:.3f} fC")
    assert charge == pytest.approx(cs / 2 * held, rel=0.01)


def test_raised_hold_level_moves_the_held_value_only(study, equal_run, tmp_path):
    equal, ideal = equal_run
    raised = study.run(ideal, tmp_path / "raised", 0.1, 0)[0]
    print(f"held {equal[0]:.6f} V and {raised[0]:.6f} V, charge {equal[1]:.6e} C and {raised[1]:.6e} C")
    assert raised[0] / equal[0] - 1 < -0.001
    assert raised[1] == pytest.approx(equal[1], rel=1e-5)
