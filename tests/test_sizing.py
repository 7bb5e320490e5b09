"""Sizing file checks"""

import pytest

from drawdown_sizer.sizing import (
    SizingError, centroid, check_common_centroid, load_kit, load_sizing, pair_capacitor_rows,
)


def test_committed_sizing_loads(root):
    sizing = load_sizing(root / "sizing" / "sky130.toml")
    assert sizing["kit"]["vdd"] == 1.2
    assert sizing["capacitor"]["rows"] == [list("AABBBBAA"), list("AABBBBAA")]
    assert sizing["bjt"]["per_side"] == 2
    assert sum(row.count("D") for row in sizing["bjt"]["array"]) == 14


def test_first_line_says_starting_point(sizing_text):
    first = sizing_text.splitlines()[0].lower()
    assert "starting point" in first and "not an optimiser result" in first


def test_sampling_capacitor_is_eight_picofarads(root):
    # 2 fF/um2 on the drawn size grown by 0.15 um, as in the kit's cap_mim_m3_1 model
    capacitor = load_sizing(root / "sizing" / "sky130.toml")["capacitor"]
    unit_pf = 2e-3 * (capacitor["unit_w_um"] + 0.15) * (capacitor["unit_l_um"] + 0.15)
    assert unit_pf * capacitor["units"] == pytest.approx(8.0, rel=0.01)


def test_leakage_length_at_limit_passes(write_sizing):
    path = write_sizing('[switch.precharge]\ntype = "pfet"\nw_um = 1.0\nl_um = 0.5',
                        '[switch.precharge]\ntype = "pfet"\nw_um = 1.0\nl_um = 0.5')
    assert load_sizing(path)["switch"]["precharge"]["l_um"] == 0.5


def test_leakage_length_just_short_fails(write_sizing):
    path = write_sizing('[switch.precharge]\ntype = "pfet"\nw_um = 1.0\nl_um = 0.5',
                        '[switch.precharge]\ntype = "pfet"\nw_um = 1.0\nl_um = 0.49')
    with pytest.raises(SizingError, match="switch.precharge: l_um = 0.49 is shorter"):
        load_sizing(path)


def test_short_length_allowed_off_held_nodes(write_sizing):
    path = write_sizing('[switch.base_gnd]\ntype = "nfet"\nw_um = 50.0\nl_um = 0.15',
                        '[switch.base_gnd]\ntype = "nfet"\nw_um = 50.0\nl_um = 0.15')
    assert load_sizing(path)["switch"]["base_gnd"]["leakage"] is False


def test_width_at_kit_minimum_passes(write_sizing):
    path = write_sizing('w_um = 50.0\nl_um = 0.15\nfingers = 10', 'w_um = 0.42\nl_um = 0.15')
    assert load_sizing(path)["switch"]["base_gnd"]["w_um"] == 0.42


def test_width_below_kit_minimum_fails(write_sizing):
    path = write_sizing('w_um = 50.0\nl_um = 0.15\nfingers = 10', 'w_um = 0.41\nl_um = 0.15')
    with pytest.raises(SizingError, match="w_um = 0.41 is below"):
        load_sizing(path)


def test_length_below_kit_minimum_fails(write_sizing):
    path = write_sizing('w_um = 50.0\nl_um = 0.15', 'w_um = 50.0\nl_um = 0.14')
    with pytest.raises(SizingError, match="l_um = 0.14 is below"):
        load_sizing(path)


def test_capacitor_side_at_limit_passes(write_sizing):
    path = write_sizing("unit_w_um = 22.2", "unit_w_um = 30.0")
    assert load_sizing(path)["capacitor"]["unit_w_um"] == 30.0


def test_capacitor_side_just_over_limit_fails(write_sizing):
    path = write_sizing("unit_w_um = 22.2", "unit_w_um = 30.01")
    with pytest.raises(SizingError, match="over the kit"):
        load_sizing(path)


def test_odd_pair_units_fail(write_sizing):
    path = write_sizing("units = 8", "units = 3")
    with pytest.raises(SizingError, match="must be even"):
        load_sizing(path)


def test_unknown_kit_fails(write_sizing):
    path = write_sizing('kit = "sky130"', 'kit = "nokit"')
    with pytest.raises(SizingError, match="unknown kit 'nokit'"):
        load_sizing(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SizingError, match="no such sizing file"):
        load_sizing(tmp_path / "absent.toml")


def test_garbled_file_fails(write_sizing):
    path = write_sizing(text="kit = \"sky130\"\n[capacitor\nunits = 4\n")
    with pytest.raises(SizingError, match="not valid TOML"):
        load_sizing(path)


def test_missing_switch_table_fails(write_sizing, sizing_text):
    start = sizing_text.index("[switch.bottom]")
    end = sizing_text.index("[switch.vb_precharge]")
    path = write_sizing(text=sizing_text[:start] + sizing_text[end:])
    with pytest.raises(SizingError, match="missing switch tables bottom"):
        load_sizing(path)


def test_text_in_a_number_fails(write_sizing):
    path = write_sizing("unit_l_um = 22.2", 'unit_l_um = "22.2"')
    with pytest.raises(SizingError, match="must be a number"):
        load_sizing(path)


def test_unknown_switch_key_fails(write_sizing):
    path = write_sizing('w_um = 50.0\nl_um = 0.15', 'w_um = 50.0\nl_um = 0.15\nwidth = 2')
    with pytest.raises(SizingError, match="unknown keys"):
        load_sizing(path)


def test_fingers_at_kit_minimum_width_pass(write_sizing):
    path = write_sizing('w_um = 50.0\nl_um = 0.15\nfingers = 10', 'w_um = 4.2\nl_um = 0.15\nfingers = 10')
    assert load_sizing(path)["switch"]["base_gnd"]["fingers"] == 10


def test_fingers_just_below_kit_minimum_width_fail(write_sizing):
    path = write_sizing('w_um = 50.0\nl_um = 0.15\nfingers = 10', 'w_um = 4.2\nl_um = 0.15\nfingers = 11')
    with pytest.raises(SizingError, match="in 11 fingers is below"):
        load_sizing(path)


@pytest.mark.parametrize("fingers", ["0", "2.5", "true", '"4"'])
def test_bad_finger_count_fails(write_sizing, fingers):
    path = write_sizing('fingers = 10', f'fingers = {fingers}')
    with pytest.raises(SizingError, match="'fingers' must be a positive integer"):
        load_sizing(path)


def test_bjt_rows_off_centroid_fail(write_sizing):
    path = write_sizing('rows = ["ABBA"]', 'rows = ["AABB"]')
    with pytest.raises(SizingError, match="centroid of A"):
        load_sizing(path)


@pytest.mark.parametrize("row", ["AB", "BA"])
def test_bjt_one_device_a_side_passes(write_sizing, row):
    sizing = load_sizing(write_sizing('rows = ["ABBA"]', f'rows = ["{row}"]'))
    assert sizing["bjt"]["per_side"] == 1


def test_bjt_one_device_a_side_with_a_third_fails(write_sizing):
    path = write_sizing('rows = ["ABBA"]', 'rows = ["ABA"]')
    with pytest.raises(SizingError, match="2 A units against 1 B units"):
        load_sizing(path)


def test_bjt_rows_unequal_counts_fail(write_sizing):
    path = write_sizing('rows = ["ABBA"]', 'rows = ["AAB"]')
    with pytest.raises(SizingError, match="2 A units against 1 B units"):
        load_sizing(path)


def test_bjt_two_active_rows_fail(write_sizing):
    path = write_sizing('rows = ["ABBA"]', 'rows = ["AB", "BA"]')
    with pytest.raises(SizingError, match="exactly one active row, not 2"):
        load_sizing(path)


def test_bjt_rows_unknown_letter_fail(write_sizing):
    path = write_sizing('rows = ["ABBA"]', 'rows = ["ACCA"]')
    with pytest.raises(SizingError, match="unknown letters"):
        load_sizing(path)


@pytest.mark.parametrize("rows", [[list("AB"), list("BA")], [list("BA"), list("AB")]])
def test_centroid_check_in_both_orders(rows):
    check_common_centroid(rows, "test")
    shifted = [rows[0], rows[0]]
    with pytest.raises(SizingError):
        check_common_centroid(shifted, "test")


def test_centroid_of_missing_letter_fails():
    with pytest.raises(SizingError, match="no 'B'"):
        centroid([list("AA")], "B")


@pytest.mark.parametrize("units", [2, 4, 6, 8])
def test_pair_rows_are_common_centroid(units):
    rows = pair_capacitor_rows(units)
    assert sum(row.count("A") for row in rows) == units
    assert centroid(rows, "A") == centroid(rows, "B")


def test_kit_file_has_supply():
    assert load_kit("sky130")["vdd"] == 1.2


@pytest.mark.parametrize("side, fits", [(1.0, True), (0.99, False), (30.0, True), (30.01, False)])
def test_trim_capacitor_side_limits(write_sizing, side, fits):
    path = write_sizing("[trim_capacitor]\nw_um = 6.4", f"[trim_capacitor]\nw_um = {side}")
    if fits:
        assert load_sizing(path)["trim_capacitor"]["unit_w_um"] == side
    else:
        with pytest.raises(SizingError, match="trim_capacitor: w_um"):
            load_sizing(path)


@pytest.mark.parametrize("old, new, message", [
    ("[trim_capacitor]\nw_um = 6.4\nl_um = 6.4\n", "", "missing table \\[trim_capacitor\\]"),
    ("[trim_capacitor]\nw_um = 6.4", "[trim_capacitor]\nw_um = 6.4\nunits = 2", "trim_capacitor: unknown keys"),
    ("[trim_capacitor]\nw_um = 6.4\nl_um = 6.4", "[trim_capacitor]\nw_um = 6.4\nl_um = \"6.4\"", "must be a number"),
])
def test_trim_capacitor_missing_or_garbled_fails(write_sizing, old, new, message):
    with pytest.raises(SizingError, match=message):
        load_sizing(write_sizing(old, new))
