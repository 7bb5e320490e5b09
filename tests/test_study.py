"""Study runner failures"""

import subprocess

import pytest

RUNNERS = [("run_sample.sh", "dvbe_mv"), ("run_discharge.sh", "dvbe_error_pct")]


def run(root, script, netlists, folder):
    return subprocess.run(["bash", str(root / "study" / script), str(netlists), str(folder)],
                          capture_output=True, text=True, cwd=root)


@pytest.mark.parametrize("script, figure", RUNNERS)
def test_missing_netlist_fails(root, tmp_path, script, figure):
    (tmp_path / "netlists").mkdir()
    result = run(root, script, tmp_path / "netlists", tmp_path / "run")
    assert result.returncode != 0
    assert "no " in result.stderr and "cb_pair.spice" in result.stderr


@pytest.mark.parametrize("script, figure", RUNNERS)
def test_garbled_netlist_fails(root, tmp_path, script, figure):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "cb_pair.spice").write_text("* garbled\n.subckt cb_pair vdd vss\nXbroken e1 nosuchmodel\n")
    (netlists / "vb_branch.spice").write_text("* garbled\n.subckt vb_branch vdd\n.ends\n")
    result = run(root, script, netlists, tmp_path / "run")
    assert result.returncode != 0
    assert figure not in result.stdout


def test_element_shorted_record_at_tt(study_module, tmp_path):
    # The start delay of the bottom switches at the bench's own settings and
    # at the convergence reference, held within a fortieth of the 0.7 ns budget
    study = study_module("element_shorted")
    committed = study.main(["MBOT1", "MBOT2", "--corners", "tt", "--out", str(tmp_path / "committed")])
    reference = study.main(["MBOT1", "MBOT2", "--corners", "tt", "--out", str(tmp_path / "reference"), "--reference"])
    print(f"start delay {committed['tt']:.3f} ns committed, {reference['tt']:.3f} ns at the reference settings")
    assert 0.1 < committed["tt"] < 0.7
    assert committed["tt"] == pytest.approx(reference["tt"], abs=0.7 / 40)
