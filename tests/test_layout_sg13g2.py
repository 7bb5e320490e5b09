"""SG13G2 layout generators"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from drawdown_sizer.layout import LayoutError, build_layouts, sizing_json
from drawdown_sizer.render import render_cell
from drawdown_sizer.sizing import load_sizing

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ROOT / "layout" / "sg13g2"
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
CELLS = ["vb_branch", "cb_pair"]


def generate(cell, folder, sources=SOURCES):
    environment = {**os.environ, "LAYOUT_OUT": str(folder), "LAYOUT_SRC": str(sources)}
    return subprocess.run([PYTHON, str(sources / f"{cell}.py")], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)


def gds_labels(path, cell):
    """(text, layer, datatype) of every label in one structure of a GDS file."""
    data = path.read_bytes()
    labels, offset, structure, layer, texttype, in_text = [], 0, None, None, None, False
    while offset + 4 <= len(data):
        length = int.from_bytes(data[offset:offset + 2], "big")
        if length < 4:
            break
        kind, body = data[offset + 2], data[offset + 4:offset + length]
        if kind == 0x06:
            structure = body.rstrip(b"\0").decode()
        elif kind == 0x0C:
            in_text, layer, texttype = True, None, None
        elif kind == 0x0D and in_text:
            layer = int.from_bytes(body[:2], "big")
        elif kind == 0x16 and in_text:
            texttype = int.from_bytes(body[:2], "big")
        elif kind == 0x19 and in_text and structure == cell:
            labels.append((body.rstrip(b"\0").decode(), layer, texttype))
        elif kind == 0x11:
            in_text = False
        offset += length
    return labels


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sg13g2")
    sizing = load_sizing(ROOT / "sizing" / "sg13g2.toml")
    (folder / "sizing.json").write_text(sizing_json(sizing, "sizing/sg13g2.toml"))
    for cell in CELLS:
        print(f"drawing {cell}")
        result = generate(cell, folder)
        assert result.returncode == 0, result.stderr
    return folder, sizing


@pytest.mark.parametrize("cell", CELLS)
def test_missing_sizing_fails_clearly(cell, tmp_path):
    result = generate(cell, tmp_path)
    assert result.returncode != 0
    assert "no sizing at" in result.stderr
    assert not (tmp_path / f"{cell}.gds").exists()


@pytest.mark.parametrize("cell", CELLS)
def test_garbled_sizing_fails_clearly(cell, tmp_path):
    (tmp_path / "sizing.json").write_text('{"kit": {"name": "sg13g2"}, "capacitor": ')
    result = generate(cell, tmp_path)
    assert result.returncode != 0
    assert "not readable JSON" in result.stderr
    assert not (tmp_path / f"{cell}.gds").exists()


def test_sizing_without_a_key_fails_clearly(tmp_path):
    (tmp_path / "sizing.json").write_text('{"kit": {"name": "sg13g2"}}')
    result = generate("cb_pair", tmp_path)
    assert result.returncode != 0
    assert "has no 'capacitor'" in result.stderr


@pytest.mark.parametrize("cell", CELLS)
def test_every_port_is_labelled_on_a_pin(cell, built):
    folder, sizing = built
    netlist = render_cell(cell, sizing, "sizing/sg13g2.toml")
    header = next(line for line in netlist.splitlines() if line.startswith(".subckt"))
    ports = header.split()[2:]
    pins = {text for text, layer, datatype in gds_labels(folder / f"{cell}.gds", cell) if datatype == 2}
    assert set(ports) - pins == set()


def test_pair_labels_its_probed_nets(built):
    folder, _ = built
    texts = {text for text, _, _ in gds_labels(folder / "cb_pair.gds", "cb_pair")}
    assert {"c1", "c2", "b1", "b2"} <= texts


def test_pair_labels_its_trim_nets(built):
    folder, _ = built
    labels = gds_labels(folder / "cb_pair.gds", "cb_pair")
    pins = {text for text, _, datatype in labels if datatype == 2}
    texts = {text for text, _, datatype in labels if datatype == 25}
    assert {"trim1", "trim1_b", "trim2", "trim2_b"} <= pins
    assert {"t1", "t2", "gt1", "gt2"} <= texts


def mim_boxes(path):
    """Every MIM (36/0) rectangle of the flattened cb_pair, in um."""
    script = ("import sys, klayout.db as db; layout = db.Layout(); layout.read(sys.argv[1]); "
              "top = layout.cell('cb_pair'); region = db.Region(top.begin_shapes_rec(layout.layer(36, 0))); "
              "[print(*(round(v * layout.dbu, 3) for v in (b.left, b.bottom, b.right, b.top))) "
              "for b in (p.bbox() for p in region.each())]")
    result = subprocess.run([PYTHON, "-c", script, str(path)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return [tuple(float(v) for v in line.split()) for line in result.stdout.splitlines()]


@pytest.mark.parametrize("side_um", [3.5, 9.0])
def test_trim_capacitors_follow_the_sizing_and_mirror(side_um, tmp_path):
    sizing = load_sizing(ROOT / "sizing" / "sg13g2.toml")
    sizing["trim_capacitor"] = {"unit_w_um": side_um, "unit_l_um": side_um}
    (tmp_path / "sizing.json").write_text(sizing_json(sizing, "sizing/sg13g2.toml"))
    print(f"drawing cb_pair with {side_um} um trim capacitors")
    result = generate("cb_pair", tmp_path)
    assert result.returncode == 0, result.stderr

    # Pick the two trim units out of the sampling capacitors by size
    unit = sizing["capacitor"]["unit_w_um"]
    boxes = mim_boxes(tmp_path / "cb_pair.gds")
    trims = sorted(box for box in boxes if abs(box[2] - box[0] - unit) > 0.01)
    assert len(boxes) == 2 * sizing["capacitor"]["units"] + 2
    assert [(round(x2 - x1, 3), round(y2 - y1, 3)) for x1, y1, x2, y2 in trims] == [(side_um, side_um)] * 2
    left, right = trims
    assert left[0] == pytest.approx(-right[2]) and left[1] == pytest.approx(right[1])


@pytest.mark.parametrize("side_um, message", [(1.5, "too small for its TopMetal1 feed"),
                                              (20.0, "the trim capacitor (20 x 20 um)")])
def test_trim_capacitor_out_of_range_fails_clearly(tmp_path, side_um, message):
    sizing = load_sizing(ROOT / "sizing" / "sg13g2.toml")
    sizing["trim_capacitor"] = {"unit_w_um": side_um, "unit_l_um": side_um}
    (tmp_path / "sizing.json").write_text(sizing_json(sizing, "sizing/sg13g2.toml"))
    result = generate("cb_pair", tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "cb_pair.gds").exists()


@pytest.mark.parametrize("fault", ["sg13g2_base_switch_min_width", "sg13g2_tswitch_single_device"])
def test_fault_patch_applies_and_draws(fault, tmp_path):
    tree = tmp_path / "tree"
    for part in ("layout/sg13g2", "src/drawdown_sizer/templates", "sizing"):
        shutil.copytree(ROOT / part, tree / part)
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    print(f"applying {patch.name}")
    result = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=tree, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    # Draw the pair from the patched generator and sizing
    sizing = load_sizing(tree / "sizing" / "sg13g2.toml")
    (tmp_path / "sizing.json").write_text(sizing_json(sizing, "sizing/sg13g2.toml"))
    print(f"drawing cb_pair with {fault}")
    result = generate("cb_pair", tmp_path, tree / "layout" / "sg13g2")
    assert result.returncode == 0, result.stderr


def test_kit_pcells_get_a_temporary_folder_of_their_own(tmp_path):
    # The kit's PCell code writes fixed file names in the temporary folder, so
    # generators that run at once (signoff's fault builds) must not share it
    script = ("import sys, tempfile; sys.path.insert(0, sys.argv[1]); import common; common.load_kit(); "
              "print(tempfile.gettempdir())")
    result = subprocess.run([PYTHON, "-c", script, str(SOURCES)], capture_output=True, text=True, timeout=120,
                            env={**os.environ, "TMPDIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    folder = Path(result.stdout.strip().splitlines()[-1])
    print(f"PCell temporary folder {folder}")
    assert folder.parent == tmp_path and folder.name.startswith("sg13g2_pcells_")
    assert not folder.exists()


def test_generator_failure_quotes_its_reason(root, tmp_path):
    sizing = load_sizing(root / "sizing" / "sg13g2.toml")
    sizing["bjt"]["array"] = [list("DDDDDD"), list("DABBAD"), list("DDDDDD")]
    with pytest.raises(LayoutError, match="cb_pair: KLayout exited with 1 .*routes one a side"):
        build_layouts(sizing, "two a side", root, tmp_path / "out", cells=["cb_pair"])
    assert not (tmp_path / "out" / "cb_pair.gds").exists()
