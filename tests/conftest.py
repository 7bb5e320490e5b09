"""Shared fixtures"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture
def sizing_text():
    return (ROOT / "sizing" / "sky130.toml").read_text()


@pytest.fixture
def write_sizing(tmp_path, sizing_text):
    """Write the committed sizing with one replacement applied."""
    def write(old=None, new=None, text=None):
        body = sizing_text if text is None else text
        if old is not None:
            assert old in body, f"'{old}' is not in the sizing file"
            body = body.replace(old, new, 1)
        path = tmp_path / "sizing.toml"
        path.write_text(body)
        return path
    return write


@pytest.fixture(scope="session")
def study_module():
    """Load a script of study/ as a module."""
    def load(name):
        spec = importlib.util.spec_from_file_location(name, ROOT / "study" / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module
    return load
