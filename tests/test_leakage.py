"""Leakage testbench"""

import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

from drawdown_sizer.render import render_all
from drawdown_sizer.sizing import load_sizing

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "leakage_run.txt"
RAW_NAMES = [f"chop{state}_{name}" for state in (0, 1)
             for name in ("vbe1", "vbe2", "v_t1", "v_t2", "v_vb", "v_bjt", "i_t1", "i_t2", "i_vb", "i_bjt")]
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$", re.M)


def load_post():
    spec = importlib.util.spec_from_file_location("leakage_post", ROOT / "benches" / "leakage.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load_post()


def case(**values):
    """The committed run with raw values replaced: a bare name sets both chop states, chop0_NAME one."""
    text = CASE.read_text()
    for name, value in values.items():
        for full in [name] if name.startswith("chop") else [f"chop0_{name}", f"chop1_{name}"]:
            text, count = re.subn(rf"(?m)^{full} = .*$", f"{full} = {value}", text)
            assert count == 1, full
    return text


def figures(text):
    return post.figures(post.raw_values(text))


def test_good_run_gives_figures_in_picoamperes():
    result = figures(CASE.read_text())
    assert result["chop0_leak_t1_pa"] == pytest.approx(50)
    assert result["leak_t1_pa"] == pytest.approx(60)
    assert result["leak_t2_pa"] == pytest.approx(-30)
    assert result["leak_vb_pa"] == pytest.approx(400)
    assert result["leak_bjt_pa"] == pytest.approx(180)
    assert result["vbe1_mv"] == pytest.approx(450)
    assert result["vbe2_mv"] == pytest.approx(330)


@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("held, target", [("v_t1", 0.45), ("v_t2", 0.33), ("v_vb", 0.45), ("v_bjt", 0.45)])
@pytest.mark.parametrize("offset, accepted", [(0.999e-3, True), (-0.999e-3, True), (1.001e-3, False), (-1.001e-3, False)])
def test_held_node_within_1_mv_of_its_target(state, held, target, offset, accepted):
    text = case(**{f"chop{state}_{held}": target + offset})
    if accepted:
        figures(text)
    else:
        with pytest.raises(post.Refused, match=held):
            figures(text)


@pytest.mark.parametrize("vbe2, accepted", [
    (0.4499, True), (0.45, False), (0.4501, False),
    (1e-6, True), (0.0, False), (-1e-6, False),
])
def test_vbe1_above_vbe2_above_zero(vbe2, accepted):
    text = case(vbe2=vbe2, v_t2=vbe2)
    if accepted:
        figures(text)
    else:
        with pytest.raises(post.Refused, match="VBE1 > VBE2 > 0"):
            figures(text)


@pytest.mark.parametrize("figure, raw", [("leak_t1_pa", "i_t1"), ("leak_t2_pa", "i_t2"),
                                         ("leak_vb_pa", "i_vb"), ("leak_bjt_pa", "i_bjt")])
@pytest.mark.parametrize("first, second, worse", [
    (5e-11, 3e-11, 0), (3e-11, 5e-11, 1), (3e-11, -5e-11, 1), (-5e-11, 3e-11, 0),
])
def test_worse_chop_state_has_the_greater_magnitude(figure, raw, first, second, worse):
    result = figures(case(**{f"chop0_{raw}": first, f"chop1_{raw}": second}))
    assert result[figure] == pytest.approx(1e12 * (first, second)[worse])
    assert result[figure.removesuffix("_pa") + "_chop"] == worse


@pytest.mark.parametrize("name", RAW_NAMES)
def test_missing_value_is_refused(name):
    text = re.sub(rf"(?m)^{name} = .*\n", "", CASE.read_text())
    with pytest.raises(post.Refused, match=f"{name} is missing"):
        figures(text)


@pytest.mark.parametrize("word", ["4.5e-01x", "nan", "inf", "", "-", "5.0e-11,0.0e+00"])
def test_garbled_value_is_refused(word):
    with pytest.raises(post.Refused, match="chop1_i_t2"):
        figures(case(chop1_i_t2=word))


def test_value_printed_twice_is_refused():
    text = CASE.read_text() + "chop0_i_vb = 4.1e-10\n"
    with pytest.raises(post.Refused, match="twice"):
        figures(text)


@pytest.mark.parametrize("line", [
    "Error: no such vector i(vsamp1)",
    "Error on line 12 :",
    "op simulation(s) aborted",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "Undefined parameter [cs]",
    "Unable to open input file benches/kits/sg13g2.sp",
])
def test_ngspice_error_is_refused(line):
    text = CASE.read_text().replace("leakage: chop state 1\n", f"leakage: chop state 1\n{line}\n")
    with pytest.raises(post.Refused, match="ngspice reported an error"):
        figures(text)


def test_post_script_prints_figures_or_nothing(tmp_path, capsys):
    good = tmp_path / "good" / "run.log"
    good.parent.mkdir()
    good.write_text(CASE.read_text())
    assert post.main([str(good)]) == 0
    printed = dict(FIGURE.findall(capsys.readouterr().out))
    assert float(printed["leak_t1_pa"]) == pytest.approx(60)

    bad = tmp_path / "bad" / "run.log"
    bad.parent.mkdir()
    bad.write_text(case(chop0_v_t2=0.332))
    assert post.main([str(bad)]) == 1
    output = capsys.readouterr()
    assert FIGURE.findall(output.out) == []
    assert "v_t2" in output.err

    assert post.main([str(tmp_path / "none" / "run.log")]) == 1
    assert FIGURE.findall(capsys.readouterr().out) == []


def hold_reference_devices(kit):
    """How many BJTs the adapter's hold_reference holds."""
    text = (ROOT / "benches" / "kits" / f"{kit}.sp").read_text()
    body = re.search(r"(?ms)^\.subckt hold_reference .*?^\.ends", text)
    assert body, f"no hold_reference in the {kit} adapter"
    return len(re.findall(r"(?m)^X\S+ .*(pnp|npn)\w*\s*$", body[0]))


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_hold_reference_has_one_side_of_the_pair(root, tmp_path, kit):
    render_all(load_sizing(root / "sizing" / f"{kit}.toml"), "test", tmp_path)
    side = re.findall(r"(?m)^XQ1_\d+ ", (tmp_path / "cb_pair.spice").read_text())
    assert hold_reference_devices(kit) == len(side)


def test_leak_bjt_against_hand_calculation(root, tmp_path, study_module):
    # Run the bench through signoff on freshly rendered SG13G2 netlists, with the
    # bench added to a copy of the configuration where it is not listed yet
    net = tmp_path / "net"
    render_all(load_sizing(root / "sizing" / "sg13g2.toml"), "test", net)
    text = (root / "signoff" / "frontend_sg13g2.toml").read_text()
    schematic = 'schematic = "build/netlists/sg13g2/{cell}.spice"'
    assert schematic in text
    text = text.replace(schematic, f'schematic = "{net}/{{cell}}.spice"')
    if 'name = "leakage"' not in text:
        text += '\n[[bench]]\nname = "leakage"\ndeck = "benches/leakage.sp"\npost = "python3 benches/leakage.py"\n'
    config = tmp_path / "frontend_sg13g2.toml"
    config.write_text(text)
    out = tmp_path / "out"
    result = subprocess.run(["signoff", "sim", str(config), "leakage", "--corner", "tt", "--schematic",
                             "--at", "temp=125", "-j", "1", "--out", str(out)],
                            capture_output=True, text=True, cwd=root)
    assert result.returncode == 0, result.stdout + result.stderr

    # Compare with the model card's junction currents at the bench's own VBE1,
    # with the gmin that the adapter sets. 1 % still fails a factor of 2 or a
    # missing substrate junction (97 % of the current).
    [log] = out.glob("spec/leakage/*/run.log")
    [post_log] = out.glob("spec/leakage/*/post.log")
    volts = post.raw_values(log.read_text())[0, "v_bjt"]
    bench = float(dict(FIGURE.findall(post_log.read_text()))["leak_bjt_pa"])
    gmin = re.findall(r"(?im)^\.options?\b.*\bgmin=(\S+)", (root / "benches" / "kits" / "sg13g2.sp").read_text())
    terms, substrate, total = study_module("leak_bjt_hand").leakage(
        volts, 125.0, devices=hold_reference_devices("sg13g2"), gmin=float(gmin[-1]) if gmin else 1e-12)
    assert substrate / total > 0.9
    assert bench == pytest.approx(1e12 * total, rel=0.01)
