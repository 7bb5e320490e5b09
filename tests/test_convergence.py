"""Convergence record of the discharge testbench"""

import pytest

from drawdown_sizer.render import render_all
from drawdown_sizer.sizing import load_sizing

STATES = ("chop0", "chop1")


def output(values):
    lines = [f"{state}_{name} = {value}" for state in STATES for name, value in values.items()]
    return "\n".join(["discharge: chop state 0"] + lines) + "\n"


@pytest.fixture
def record(study_module):
    return study_module("convergence")


def test_spice_numbers(record):
    assert record.spice_number("20n") == pytest.approx(20e-9)
    assert record.spice_number("1e-5") == pytest.approx(1e-5)
    assert record.spice_number("1Meg") == pytest.approx(1e6)
    assert record.spice_number("2.5u") == pytest.approx(2.5e-6)
    for text in ("abc", "", "1e-5x", "n"):
        with pytest.raises(record.RecordError):
            record.spice_number(text)


def test_reference_is_a_quarter_step_and_a_tenth_of_reltol(record):
    committed = record.committed_settings(".param vd=1\n.param tmax=20n pace=4n rtol=1e-5 ttol=7\n")
    reference = record.reference_settings(committed)
    print(f"committed {committed}, reference {reference}")
    assert reference == pytest.approx({"tmax": 5e-9, "pace": 1e-9, "rtol": 1e-6, "ttol": 7})


def test_the_bench_states_its_settings(record, root):
    settings = record.committed_settings((root / "benches" / "discharge.sp").read_text())
    assert set(settings) == set(record.SETTINGS)


@pytest.mark.parametrize("text", ["* no settings\n.param vd=1\n", ".param tmax=20n rtol=1e-5 ttol=7\n",
                                  ".param tmax=20n pace=four rtol=1e-5 ttol=7\n"])
def test_missing_or_garbled_settings_fail(record, text):
    with pytest.raises(record.RecordError):
        record.committed_settings(text)


def test_tolerance_is_a_fortieth_of_the_row(record, root):
    assert record.row_tolerance((root / "signoff" / "frontend.spec.toml").read_text()) == pytest.approx(0.005)
    with pytest.raises(record.RecordError):
        record.row_tolerance('[[spec]]\nname = "area"\nfigure = "x.y"\nmax = 1\n')


def test_figures_need_both_states(record):
    full = {"dvbe_error_pct": 0.23, "window_error_pct": 0.11, "xfer_diff_pct": 0.001}
    values = record.figures(output(full), "run")
    assert values == {f"{state}_{name}": value for state in STATES for name, value in full.items()}
    short = output({"dvbe_error_pct": 0.23, "xfer_diff_pct": 0.001}).replace("chop1_dvbe_error_pct = 0.23\n", "")
    with pytest.raises(record.RecordError, match="no chop0_window_error_pct"):
        record.figures(short, "run")
    with pytest.raises(record.RecordError, match="no chop0_xfer_diff_pct"):
        record.figures(output({"dvbe_error_pct": 0.23, "window_error_pct": 0.11}), "run")
    with pytest.raises(record.RecordError, match="garbled"):
        record.figures(output({**full, "dvbe_error_pct": "nan0"}), "run")
    for value in ("nan", "inf"):
        with pytest.raises(record.RecordError, match="garbled"):
            record.figures(output({**full, "xfer_diff_pct": value}), "run")
    with pytest.raises(record.RecordError, match="did not complete"):
        record.figures("discharge: chop state 1 did not complete and prints no figures\n" + output(full), "run")
    with pytest.raises(record.RecordError):
        record.figures("", "run")


@pytest.mark.parametrize("first, second", [(0.001, 0.004), (0.004, 0.001)])
def test_compare_puts_the_largest_change_first(record, first, second):
    committed = {"chop0_dvbe_error_pct": 0.2, "chop1_dvbe_error_pct": 0.2}
    reference = {"chop0_dvbe_error_pct": 0.2 - first, "chop1_dvbe_error_pct": 0.2 + second}
    rows = record.compare(committed, reference)
    assert abs(rows[0][3]) == pytest.approx(max(first, second))
    assert rows[0][0] == ("chop0_dvbe_error_pct" if first > second else "chop1_dvbe_error_pct")


@pytest.mark.parametrize("change, status", [(0.00499, 0), (0.00501, 1), (-0.00501, 1)])
def test_gate_at_the_tolerance(record, monkeypatch, tmp_path, change, status):
    def fake_run(kit, netlists, folder, corner, settings):
        shift = change if settings else 0.0
        return {f"{state}_{name}": 0.2 + shift for state in STATES for name in record.FIGURES}, 1.0
    monkeypatch.setattr(record, "run", fake_run)
    assert record.main([str(tmp_path), "--out", str(tmp_path / "out")]) == status


def test_failed_run_fails_the_record(record, monkeypatch, tmp_path):
    def failed_run(kit, netlists, folder, corner, settings):
        raise record.RecordError(f"{folder}: the bench failed")
    monkeypatch.setattr(record, "run", failed_run)
    assert record.main([str(tmp_path), "--out", str(tmp_path / "out")]) == 1


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_schematic_record_at_tt(record, root, tmp_path, kit):
    # The second simulation of dvbe_error: the committed settings against a
    # quarter of every step and a tenth of reltol, on the schematic at tt
    render_all(load_sizing(root / "sizing" / f"{kit}.toml"), "test", tmp_path / "net")
    worst, tolerance = record.record(kit, tmp_path / "net", tmp_path / "runs", ["tt"])
    assert worst <= tolerance
