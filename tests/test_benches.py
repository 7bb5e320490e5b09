"""Independence of the testbenches"""

import re

PATTERN = re.compile(r"drawdown[_-]sizer")


def package_users(folder):
    return [path for path in sorted(folder.rglob("*"))
            if path.is_file() and path.name != "README.md"
            and PATTERN.search(path.read_text(errors="replace"))]


def test_benches_import_nothing_from_the_package(root):
    assert (root / "benches").is_dir()
    assert package_users(root / "benches") == []


def test_an_importing_bench_is_found(tmp_path):
    (tmp_path / "clean.sp").write_text("* clean\n.end\n")
    (tmp_path / "post.py").write_text("from drawdown_sizer import models\n")
    (tmp_path / "deck.sp").write_text("* deck\n.control\nshell python3 -m drawdown-sizer\n.endc\n")
    assert [p.name for p in package_users(tmp_path)] == ["deck.sp", "post.py"]
