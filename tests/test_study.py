"""Study runner failures"""

import subprocess


def run(root, netlists, folder):
    return subprocess.run(["bash", str(root / "study" / "run_sample.sh"), str(netlists), str(folder)],
                          capture_output=True, text=True, cwd=root)


def test_missing_netlist_fails(root, tmp_path):
    (tmp_path / "netlists").mkdir()
    result = run(root, tmp_path / "netlists", tmp_path / "run")
    assert result.returncode != 0
    assert "no " in result.stderr and "cb_pair.spice" in result.stderr


def test_garbled_netlist_fails(root, tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "cb_pair.spice").write_text("* garbled\n.subckt cb_pair vdd vss\nXbroken e1 nosuchmodel\n")
    (netlists / "vb_branch.spice").write_text("* garbled\n.subckt vb_branch vdd\n.ends\n")
    result = run(root, netlists, tmp_path / "run")
    assert result.returncode != 0
    assert "dvbe_mv" not in result.stdout
