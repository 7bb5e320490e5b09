"""CB-law floor by hand"""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SKY130_FOLDER = Path("sky130A/libs.tech/combined/continuous")
SKY130_FILES = ["models_bjt", "models_global", "parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom",
                "models_capacitors"]
SG13G2_FOLDER = Path("ihp-sg13g2/libs.tech/ngspice/models")
SG13G2_FILES = ["sg13g2_hbt_mod.lib", "cornerHBT.lib", "capacitors_mod.lib", "cornerCAP.lib"]

spec = importlib.util.spec_from_file_location("cb_floor_hand", ROOT / "study" / "cb_floor_hand.py")
hand = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hand)

pytestmark = pytest.mark.skipif(not (PDK_ROOT / SKY130_FOLDER).is_dir() or not (PDK_ROOT / SG13G2_FOLDER).is_dir(),
                                reason="needs both kits under PDK_ROOT")


def copy_kit(tmp_path, kit, card_file=None, old=None, new=None):
    """A PDK tree with the files that the calculation reads, with one replacement in the BJT's subcircuit."""
    if kit == "sky130":
        folder, names = SKY130_FOLDER, [f"{name}.spice" for name in SKY130_FILES]
    else:
        folder, names = SG13G2_FOLDER, SG13G2_FILES
    (tmp_path / folder).mkdir(parents=True)
    for name in names:
        shutil.copy(PDK_ROOT / folder / name, tmp_path / folder / name)
    if card_file is not None:
        path = tmp_path / folder / card_file
        text = path.read_text(errors="replace")
        start = re.search(rf"(?im)^\.subckt\s+{hand.KITS[kit]['bjt']}\s", text).start()
        end = text.lower().index(".ends", start)
        index = text.find(old, start, end)
        assert index > 0, f"'{old}' is not in the {kit} BJT's subcircuit"
        path.write_text(text[:index] + new + text[index + len(old):])
    return tmp_path


BROKEN_CARDS = {
    "sky130 tf missing": ("sky130", "models_bjt.spice", "+ ptf = 0 tf = 6.15385e-010 tr", "+ ptf = 0 tr",
                          "parameter tf is missing"),
    "sky130 cje garbled": ("sky130", "models_bjt.spice", "(7.4079e-16*3.4*3.4", "(7.4O79e-16*3.4*3.4",
                           "parameter cje .* is garbled"),
    "sg13g2 cje missing": ("sg13g2", "sg13g2_hbt_mod.lib", "+ cje = '8.418E-15*(Nx*0.25)**0.975*vbic_cje'\n+ pe",
                           "+ pe", "parameter cje is missing"),
    "sg13g2 is garbled": ("sg13g2", "sg13g2_hbt_mod.lib", "+ is = '4.81E-17*(Nx*0.25)*vbic_is'",
                          "+ is = '4.81E-17*(Nx*0.25))*vbic_is'", "parameter is .* is garbled"),
}


def test_copied_cards_read_as_the_kits():
    for kit in ("sky130", "sg13g2"):
        print(f"reading the {kit} card")
        device, count, unit, *_ = hand.kit_setup(kit, PDK_ROOT)
        assert count == {"sky130": 2, "sg13g2": 1}[kit]
        assert unit == pytest.approx(1e-12, rel=0.01)
        assert device.parameters()["IS"] > 0


@pytest.mark.parametrize("case", BROKEN_CARDS)
def test_broken_card_stops_the_calculation(tmp_path, case):
    kit, card_file, old, new, message = BROKEN_CARDS[case]
    root = copy_kit(tmp_path, kit, card_file, old, new)
    print(f"{case}: reading the copied card")
    with pytest.raises(hand.CardError, match=message):
        hand.kit_setup(kit, root)


def test_script_reports_a_garbled_card_and_fails(tmp_path):
    kit, card_file, old, new, _ = BROKEN_CARDS["sky130 cje garbled"]
    root = copy_kit(tmp_path, kit, card_file, old, new)
    print("running the script on a garbled SKY130 card")
    result = subprocess.run([sys.executable, str(ROOT / "study" / "cb_floor_hand.py"), "--kit", "sky130", "--pdk-root", str(root)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "cje" in result.stderr and "garbled" in result.stderr
    assert "window_error_pct" not in result.stdout


def test_ratio_at_4_pf_on_sg13g2_matches_the_hand_number():
    # By hand, for one npn13G2 and C_S = 4 units (4.012 pF) at 125 C, without
    # self-heating:
    #   I2 = m VT C_S / t2 = 1.040 x 34.31 mV x 4.012 pF / 32 us = 4.47 nA
    #   I_L = IBCIP + IBCNP at 125 C + gmin V = 81.9 + 2.8 + 0.3 pA = 85 pA
    #   The leakage acts over the whole discharge, where the current is larger
    #   than at the end, so it raises I1/I2 by I_L / (2 I2) = 0.95 %.
    #   Start delay through RE: C_S RE ln(I_top / I1)
    #     = 4.012 pF x 25.3 ohm x ln(5.2 mA / 144 nA) = 1.07 ns, I1 up 0.107 %.
    #   The bench reads both junctions 1 ns before their window ends, which
    #   raises I1 by 0.100 % and I2 by 0.003 %.
    #   ratio = 32 x 1.0095 x 1.00107 x 1.00097 = 32.37, an excess of 0.37.
    print("CB law of the SG13G2 branch at 4 units without self-heating")
    device, count, unit, *_ = hand.kit_setup("sg13g2", PDK_ROOT)
    device.thermal_resistance = 0.0
    thermal = hand.BENCH_BOLTZMANN * (hand.CELSIUS + 273.15) / hand.BENCH_CHARGE
    branch = hand.Branch(device, count, 4 * unit, 1.0)
    figures = hand.bench_figures(branch, thermal)
    print(f"ratio {figures['ratio']:.4f}")
    assert figures["ratio"] - 32 == pytest.approx(0.37, rel=0.05)


def test_step_changes_sign_when_the_swings_are_swapped():
    device, count, *_ = hand.kit_setup("sky130", PDK_ROOT)

    def charge(volts):
        return count * device.junction_charge(volts)

    # The t1 side's junction from VBE1 to about zero as the base rises to VB,
    # and the same swing run backwards
    forward = hand.coupled_step(charge, 0.392, 0.416, 4e-12)
    backward = hand.coupled_step(charge, 0.392 - 0.416, -0.416, 4e-12)
    print(f"step {1e3 * forward:.4f} mV, swapped {1e3 * backward:.4f} mV")
    assert forward > 1e-3
    assert backward < -1e-3
    assert -backward == pytest.approx(forward, rel=0.02)
