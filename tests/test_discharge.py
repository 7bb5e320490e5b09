"""Discharge testbench"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from drawdown_sizer.render import render_all
from drawdown_sizer.sizing import load_sizing

BENCH = Path(__file__).resolve().parent.parent / "benches" / "discharge.sp"
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$", re.M)
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def print_section():
    text = BENCH.read_text()
    start = text.index("* print each chop state")
    return text[start:text.index(".endc")]


def figure_count():
    """The number of figures a chop state prints, from the bench's own line."""
    return int(re.search(r"^let n = (\d+)$", BENCH.read_text(), re.M).group(1))


def pick(first, second, tmp_path, done=(1, 1)):
    """Run the bench's own print section on two made-up chop states, each
    marked as completed or not."""
    deck = tmp_path / "pick.sp"
    deck.write_text(
        f"* worse chop state\nR1 a 0 1k\nV1 a 0 1\n.control\nlet n = {figure_count()}\nlet results = vector(2*n)*0\n"
        f"let results[0] = {first}\nlet results[n] = {second}\n"
        f"let done = vector(2)*0\nlet done[0] = {done[0]}\nlet done[1] = {done[1]}\n"
        + print_section() + ".endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    return figures(result.stdout)


@pytest.mark.parametrize("first, second, worse", [(0.1, -0.3, 1), (-0.3, 0.1, 0), (0.25, 0.15, 0), (0.15, 0.25, 1)])
def test_worse_chop_state_takes_the_row_names(tmp_path, first, second, worse):
    values = pick(first, second, tmp_path)
    print(f"chop errors {first} and {second}: row figure {values['dvbe_error_pct']}")
    assert values["chop0_dvbe_error_pct"] == pytest.approx(first)
    assert values["chop1_dvbe_error_pct"] == pytest.approx(second)
    assert values["worse_chop"] == worse
    assert values["dvbe_error_pct"] == pytest.approx((first, second)[worse])


@pytest.mark.parametrize("done", [(0, 1), (1, 0), (0, 0)])
def test_no_worse_state_without_both_states(tmp_path, done):
    # A chop state that did not complete reads as 0 here, which must never
    # win or lose the worse-state pick
    values = pick(0.15, 0.25, tmp_path, done)
    print(f"completed states {done}: figures {sorted(values)}")
    assert "dvbe_error_pct" not in values and "worse_chop" not in values
    for state in (0, 1):
        assert (f"chop{state}_dvbe_error_pct" in values) == bool(done[state])


def run_bench(root, netlists, folder, corner="tt"):
    return subprocess.run(["bash", str(root / "study" / "run_discharge.sh"), str(netlists), str(folder), corner],
                          capture_output=True, text=True, cwd=root)


def model_nf(temperature):
    """The PNP's forward emission coefficient from the kit's model card."""
    text = (PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_bjt.spice").read_text()
    start = text.index(".subckt  sky130_fd_pr__pnp_05v5_W3p40L3p40")
    card = text[start:text.index(".ends", start)]

    def number(name):
        found = re.search(rf"\b{name}\s*=\s*'?([-+0-9.eE]+)", card)
        assert found, f"no {name} in the model card"
        return float(found.group(1))

    delta = temperature - number("tref")
    nf = number("nf") * number("dknfpp5x")
    return nf * (1 + number("tnf1") * delta + number("tnf2") * delta ** 2)


def test_ideal_dvbe_against_hand_calculation(root, tmp_path):
    # Hand value NF(T)*kT/q*ln(32) at 125 C; the bench's DC points also carry
    # the recombination base current (NE = 1.64), which adds 1.5 % to 2 %, so
    # a 3 % band still fails a factor of 2, a sign or VT taken at 27 C (-25 %).
    render_all(load_sizing(root / "sizing" / "sky130.toml"), "test", tmp_path / "net", ideal_switches=True)
    result = run_bench(root, tmp_path / "net", tmp_path / "run")
    assert result.returncode == 0, result.stderr
    bench = figures(result.stdout)
    vt = 1.380649e-23 * (125 + 273.15) / 1.602176634e-19
    hand = 1e3 * model_nf(125) * vt * math.log(32)
    print(f"ideal dVBE {bench['dvbe_ideal_mv']:.3f} mV from the bench, {hand:.3f} mV by hand")
    assert bench["dvbe_ideal_mv"] == pytest.approx(hand, rel=0.03)
    assert bench["m"] * 1e3 * vt * math.log(32) == pytest.approx(bench["dvbe_ideal_mv"], rel=1e-4)
    assert bench["dvbe_mv"] * 1 == pytest.approx(bench["dvbe_ideal_mv"] * (1 + bench["dvbe_error_pct"] / 100),
                                                 rel=1e-4)


def test_bench_that_stops_early_prints_no_figure(root, tmp_path):
    # A copy of the bench whose chop state 1 stops before the read, as an
    # aborted transient would: state 0 still prints, state 1 and the worse
    # state print nothing, and the runner refuses the run
    copy = tmp_path / "copy"
    shutil.copytree(root / "benches", copy / "benches")
    (copy / "study").mkdir()
    shutil.copy(root / "study" / "run_discharge.sh", copy / "study")
    patch = root / "tests" / "cases" / "discharge_stops_early.patch"
    subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(patch)], check=True)
    render_all(load_sizing(root / "sizing" / "sky130.toml"), "test", tmp_path / "net")
    result = subprocess.run(["bash", str(copy / "study" / "run_discharge.sh"), str(tmp_path / "net"),
                             str(tmp_path / "run")], capture_output=True, text=True)
    output = (tmp_path / "run" / "discharge.out").read_text()
    values = figures(output)
    print(f"runner exit {result.returncode}, bench figures {sorted(values)[:3]} ...")
    assert result.returncode == 1
    assert "dvbe_error_pct" not in figures(result.stdout)
    assert "discharge: chop state 1 did not complete" in output
    assert "chop0_dvbe_error_pct" in values
    assert not [name for name in values if name.startswith("chop1_")]
    assert "dvbe_error_pct" not in values and "worse_chop" not in values


@pytest.mark.parametrize("arguments, message", [(["-k"], "-k needs a kit"), (["-k", "nokit", "a", "b"], "unknown kit 'nokit'"),
                                                (["-t", "warm", "a", "b"], "-t needs a temperature"),
                                                (["-m", "no_such_file", "a", "b"], "-m needs a file")])
def test_bad_option_fails(root, arguments, message):
    result = subprocess.run(["bash", str(root / "study" / "run_discharge.sh"), *arguments],
                            capture_output=True, text=True, cwd=root)
    assert result.returncode == 2
    assert message in result.stderr


def test_unknown_corner_fails(root, tmp_path):
    result = run_bench(root, tmp_path, tmp_path / "run", corner="nokit")
    assert result.returncode == 2
    assert "unknown corner" in result.stderr


def test_bad_parameter_override_fails(root, tmp_path):
    result = subprocess.run(["bash", str(root / "study" / "run_discharge.sh"), "-p", "gap", str(tmp_path),
                             str(tmp_path / "run")], capture_output=True, text=True, cwd=root)
    assert result.returncode == 2
    assert "expected NAME=VALUE" in result.stderr


def test_longer_t1_against_the_start_delay_scale(root, tmp_path, study_module):
    # A second simulation for the ns scale of the start delays: 10 ns more of
    # t1 on ideal switches must move the held error by 10 times that scale.
    render_all(load_sizing(root / "sizing" / "sky130.toml"), "test", tmp_path / "net", ideal_switches=True)
    errors = []
    for name, length in (("nominal", "1u"), ("longer", "1.01u")):
        result = subprocess.run(["bash", str(root / "study" / "run_discharge.sh"), "-p", f"t1len={length}",
                                 str(tmp_path / "net"), str(tmp_path / name)], capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        errors.append(figures(result.stdout)["dvbe_error_pct"])
    scale = study_module("element_shorted").PERCENT_PER_NS
    print(f"held error {errors[0]:.4f} % and {errors[1]:.4f} % for t1 of 1 us and 1.01 us, scale {scale:.5f} %/ns")
    assert errors[1] - errors[0] == pytest.approx(-10 * scale, rel=0.05)


def test_shorting_keeps_one_device_per_switch(study_module):
    netlist = "\n".join([
        ".subckt cb_pair vdd vss b1 bot1 base_gnd1 bot_gnd base_vdd1_b",
        "XMBOT1_0 bot1 bot_gnd vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1",
        "XMBOT1_1 bot1 bot_gnd vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1",
        "XMBG1 b1 base_gnd1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1",
        "XMBV1 b1 base_vdd1_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1",
        ".ends cb_pair"])
    lines = study_module("element_shorted").short_devices(netlist, {"MBOT1", "MBV1"}).splitlines()
    assert [l.split()[0] for l in lines[1:-1]] == ["BMBOT1", "XMBG1", "BMBV1"]
    assert lines[1].startswith("BMBOT1 bot1 vss I=v(bot1,vss)/(1+exp(-(v(bot_gnd)-0.6)/0.02))")
    assert "(v(vdd)-v(base_vdd1_b))" in lines[3]


def test_transfer_charge_is_the_reverse_current_with_bases_at_vdd(root, tmp_path):
    # With both bases at VDD through the transfer, each junction draws only the
    # law's reverse current, I1*exp(-VBE1/(m*VT)), for the 8 us of the
    # transfer. By hand I1 is about m*VT*C_S/t1 and VBE1 is the held value less
    # the base step, so the printed charge must agree within 10 %.
    render_all(load_sizing(root / "sizing" / "sky130.toml"), "test", tmp_path / "net", ideal_switches=True)
    result = subprocess.run(["bash", str(root / "study" / "run_discharge.sh"), "-t", "27", str(tmp_path / "net"),
                             str(tmp_path / "run")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert ".temp 27" in (tmp_path / "run" / "discharge.sp").read_text()
    values = figures(result.stdout)
    vt = 1.380649e-23 * (27 + 273.15) / 1.602176634e-19
    mvt = values["m"] * vt
    cs = 8 * 2e-15 * (22.2 + 0.15) ** 2
    vbe1 = 1e-3 * (values["vbe1_mv"] - values["step1_mv"])
    hand = -1e15 * mvt * cs / 1e-6 * math.exp(-vbe1 / mvt) * 8e-6
    print(f"xfer_q1_fc {values['xfer_q1_fc']:.4g} fC, by hand {hand:.4g} fC")
    assert values["xfer_q1_fc"] == pytest.approx(hand, rel=0.1)
    assert values["xfer_q2_fc"] == pytest.approx(values["xfer_q1_fc"], rel=1e-6)
