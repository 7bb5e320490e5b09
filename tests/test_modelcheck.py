"""The model checks: output parsing, the gate, and the runs on both kits"""

import math
import os
from pathlib import Path

import pytest

from drawdown_sizer import modelcheck, models, simulate
from drawdown_sizer.modelcheck import CheckError
from drawdown_sizer.sizing import load_sizing

CASES = "tests/cases/models"


def case(root, name):
    return (root / CASES / name).read_text()


# --- Parsing ----------------------------------------------------------------

def test_points_parse(root):
    points = modelcheck.parse_points(case(root, "points_ok.out"), 3)
    volts, amps = points["dc"]
    assert list(volts) == [0.2, 0.205, 0.21]
    assert amps[1] == pytest.approx(6.491301857674e-13)
    assert points["ac"][1][2] == pytest.approx(2.198944248494e-14)


@pytest.mark.parametrize("name, steps, message", [
    ("points_garbled.out", 3, "garbled"),
    ("points_unfinished.out", 3, "did not finish"),
    ("points_short.out", 3, "2 values of ac_farads"),
    ("points_ok.out", 4, "not 4"),
])
def test_bad_points_fail(root, name, steps, message):
    with pytest.raises(CheckError, match=message):
        modelcheck.parse_points(case(root, name), steps)


def test_decay_parse(root):
    found = modelcheck.parse_decay(case(root, "decay_ok.out"), [0.2e-6, 1e-6, 32e-6], [1e-6, 32e-6])
    assert found["decay"][1e-6] == pytest.approx(0.6011)
    assert found["current"][32e-6] == pytest.approx(6.6e-9)


@pytest.mark.parametrize("name, message", [
    ("decay_garbled.out", "garbled"),
    ("decay_missing.out", "0 values of current_2"),
])
def test_bad_decay_fails(root, name, message):
    with pytest.raises(CheckError, match=message):
        modelcheck.parse_decay(case(root, name), [0.2e-6, 1e-6, 32e-6], [1e-6, 32e-6])


def test_decay_with_more_times_than_printed_fails(root):
    with pytest.raises(CheckError, match="decay_4"):
        modelcheck.parse_decay(case(root, "decay_ok.out"), [0.2e-6, 1e-6, 32e-6, 64e-6], [1e-6, 32e-6])


def test_noise_parts(root):
    # total 50 uV, one 1/f generator of 30 uV and one of 0: white 40 uV
    noise = modelcheck.parse_noise(case(root, "noise_ok.out"))
    assert noise["total"] == pytest.approx(50e-6)
    assert noise["flicker"] == pytest.approx(30e-6)
    assert noise["white"] == pytest.approx(40e-6)


@pytest.mark.parametrize("name, message", [
    ("noise_no_flicker.out", "no 1/f generator"),
    ("noise_garbled.out", "garbled"),
    ("noise_flicker_over_total.out", "exceed the total"),
    ("noise_no_total.out", "no onoise_total"),
])
def test_bad_noise_fails(root, name, message):
    with pytest.raises(CheckError, match=message):
        modelcheck.parse_noise(case(root, name))


@pytest.mark.parametrize("line", ["Error: no such vector volts3", "doAnalyses: TRAN:  Timestep too small; error"])
def test_ngspice_error_line_voids_the_run(line):
    with pytest.raises(simulate.SimulationError, match="reported an error"):
        simulate.check_output("decay", f"decay_1 = 0.6\n{line}\nfinished decay\n")


def test_terror_is_not_an_error_line():
    simulate.check_output("decay", "note: terror_count = 0\n")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    job = simulate.Job("decay", "* empty\n.end\n", tmp_path / "run")
    with pytest.raises(simulate.SimulationError, match="not on PATH"):
        simulate.run(job, "")


def test_spiceinit_keeps_one_thread_and_the_kits_modules():
    sizing = load_sizing("sizing/sg13g2.toml")
    text = simulate.spiceinit(sizing["kit"])
    assert "set num_threads=1" in text
    assert "psp103.osdi" in text and "{pdk_root}" not in text


# --- The check's use of its runs ---------------------------------------------

def test_garbled_run_output_stops_the_check(root, tmp_path, monkeypatch):
    sizing = load_sizing(root / "sizing" / "sky130.toml")

    def garbled(jobs, init, workers, report=None):
        return {job.name: "decay_1 = 0.6x\nfinished decay\nfinished points\n" for job in jobs}

    monkeypatch.setattr(modelcheck, "run_batch", garbled)
    with pytest.raises(CheckError, match="garbled|values of"):
        modelcheck.run_check(sizing, tmp_path, 1, corners=False, echo=lambda text: None)


def test_empty_run_output_stops_the_check(root, tmp_path, monkeypatch):
    sizing = load_sizing(root / "sizing" / "sky130.toml")
    monkeypatch.setattr(modelcheck, "run_batch", lambda jobs, init, workers, report=None: {j.name: "" for j in jobs})
    with pytest.raises(CheckError, match="did not finish"):
        modelcheck.run_check(sizing, tmp_path, 1, corners=False, echo=lambda text: None)


def test_nominal_capacitance_by_hand(root):
    # SKY130: 8 units of (22.2 + 0.15) um squared at 2 fF/um2 = 7.992 pF
    sky130 = load_sizing(root / "sizing" / "sky130.toml")
    assert modelcheck.nominal_capacitance(sky130["kit"], sky130["capacitor"]) == pytest.approx(7.9920e-12, rel=1e-4)
    # SG13G2: 8 * (1.5 fF * 25.8^2 + 0.04 fF * 4 * 25.8) = 7.9877 + 0.0330 = 8.0208 pF
    sg13g2 = load_sizing(root / "sizing" / "sg13g2.toml")
    assert modelcheck.nominal_capacitance(sg13g2["kit"], sg13g2["capacitor"]) == pytest.approx(8.0208e-12, rel=1e-4)


def result_with(figures):
    rows = {}
    for row, figure in figures.items():
        limit = models.bound(row, "sky130")
        rows[row] = {"figure": figure, "bound": limit, "met": models.judge(figure, limit)}
    return {"rows": rows}


def test_gate_lets_a_listed_miss_pass_and_stops_an_unlisted_one():
    figures = {"decay_law": 0.5, "dvbe_ratio": 0.1000001, "noise": -0.2, "linearisation": 0.01}
    assert modelcheck.gate(result_with(figures), set()) == ["dvbe_ratio"]
    assert modelcheck.gate(result_with(figures), {"dvbe_ratio"}) == []


@pytest.mark.parametrize("row", modelcheck.ROWS)
@pytest.mark.parametrize("sign", [1, -1])
def test_gate_stops_each_row_just_past_its_bound(row, sign):
    figures = {name: 0.0 for name in modelcheck.ROWS}
    figures[row] = sign * models.bound(row, "sky130") * (1 + 1e-6)
    assert modelcheck.gate(result_with(figures), set()) == [row]
    figures[row] = sign * models.bound(row, "sky130") * (1 - 1e-6)
    assert modelcheck.gate(result_with(figures), set()) == []


def test_gate_without_a_row_fails():
    with pytest.raises(CheckError, match="no figure"):
        modelcheck.gate(result_with({"decay_law": 0.5}), set())


def test_pending_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("sensor:models:noise   a reason\nsensor:bench:noise  another\n")
    assert modelcheck.pending_rows(path) == {"noise"}
    with pytest.raises(CheckError, match="no such pending file"):
        modelcheck.pending_rows(tmp_path / "none")


# --- The runs on both kits: every model row against its bound ------------------

@pytest.fixture(scope="module")
def kit_results(tmp_path_factory):
    results = {}
    root = Path(__file__).resolve().parent.parent
    for kit in ("sky130", "sg13g2"):
        sizing = load_sizing(root / "sizing" / f"{kit}.toml")
        folder = tmp_path_factory.mktemp(f"models_{kit}")
        results[kit] = modelcheck.run_check(sizing, folder, os.cpu_count() or 1, corners=False)
    return results


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_model_rows_hold_unless_listed(root, kit_results, kit):
    result = kit_results[kit]
    listed = modelcheck.pending_rows(root / "signoff" / "pending")
    for row, entry in result["rows"].items():
        print(f"{kit} {row}: {entry['figure']:+.4g} {entry['unit']} against {entry['bound']:g}")
    assert modelcheck.gate(result, listed) == []


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_current_at_t1_against_hand_and_transient(kit_results, kit):
    # The modelled current at t1 against m*VT*C_S/t1 by hand with the local
    # m, and against the transient's device current
    result = kit_results[kit]
    for celsius, item in result["info"]["dvbe"].items():
        m = result["fits"][celsius]["m_t1"]
        hand = m * models.thermal_voltage(celsius) * result["cs"] / modelcheck.T1
        assert item["model_current_t1"] == pytest.approx(hand, rel=0.02)
        assert item["model_current_t1"] == pytest.approx(item["current_t1"], rel=0.02)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_noise_against_hand(kit_results, kit):
    # m*kT/(2*C_S) by hand at 27 C with the local m, against the check's figure
    item = kit_results[kit]["info"]["noise"][27.0]
    hand = math.sqrt(item["m"] * 1.380649e-23 * 300.15 / (2 * kit_results[kit]["cs"]))
    assert item["model_uv"] == pytest.approx(hand * 1e6, rel=1e-6)
    assert item["white_uv"] == pytest.approx(hand * 1e6, rel=0.05)


# --- Command line --------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    (["--pending", "tests/cases/models/no_such_pending"], "no such pending file"),
    (["--workers", "0"], "workers must be at least 1"),
    (["--kit", "nokit"], "no such sizing file"),
])
def test_bad_command_line_fails_with_a_message(root, tmp_path, monkeypatch, capsys, arguments, message):
    from drawdown_sizer.cli import main
    monkeypatch.chdir(root)
    status = main(["models", "--out", str(tmp_path / "run"), "--typical-only"] + arguments)
    assert status == 2
    assert message in capsys.readouterr().err


# --- Convergence record of the decay deck ----------------------------------------

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_decay_record_at_125c(root, tmp_path, kit):
    # The decay deck at its own settings against a quarter of the step and a
    # tenth of reltol: each voltage within a fortieth of the decay law's 1 mV
    # and the dVBE for ratio 32 within a fortieth of its 0.1 %
    sizing = load_sizing(root / "sizing" / f"{kit}.toml")
    plan = modelcheck.Plan(sizing, tmp_path, corners=False)
    jobs = [plan.decay(plan.typical, 125.0), plan.decay(plan.typical, 125.0, modelcheck.DECAY_REFERENCE)]
    jobs[1] = simulate.Job(jobs[1].name + "_reference", jobs[1].deck, jobs[1].folder.with_name("reference"))
    outputs = simulate.run_batch(jobs, simulate.spiceinit(plan.kit), 2)
    tables = [modelcheck.parse_decay(outputs[job.name], plan.times, [modelcheck.T1, modelcheck.RATIO * modelcheck.T1],
                                     job.name)["decay"] for job in jobs]
    worst = max(abs(tables[0][t] - tables[1][t]) for t in plan.times)
    dvbe = [table[modelcheck.T1] - table[modelcheck.RATIO * modelcheck.T1] for table in tables]
    change = 100 * (dvbe[0] / dvbe[1] - 1)
    print(f"{kit} 125 C: largest voltage change {worst * 1e6:.2f} uV, dVBE change {change:+.5f} %")
    assert worst < 1e-3 / 40
    assert abs(change) < 0.1 / 40
