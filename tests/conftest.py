# ------------------------------------------------------------------------------
# conftest.py   shared fixtures of the seven_carry tests
# ------------------------------------------------------------------------------

import importlib.util
import os
import shutil
from pathlib import Path

import pytest

from seven_carry import rules, spiceinit

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"


@pytest.fixture
def pdk_root():
    """The PDK_ROOT of the environment, which must hold ihp-sg13g2."""
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / rules.KIT).is_dir():
        pytest.fail(f"PDK_ROOT ({root}) must point at a folder that holds {rules.KIT}")
    return Path(root)


@pytest.fixture
def rule_kit(tmp_path):
    """Builds a kit tree under tmp_path from rule tables in tests/cases/rules."""

    def build(tech=None, default=None):
        kit = tmp_path / rules.KIT
        kit.mkdir(exist_ok=True)
        for case, place in ((tech, rules.TECH_TABLE), (default, rules.DEFAULT_TABLE)):
            if case is not None:
                target = kit / place
                target.parent.mkdir(parents=True, exist_ok=True)
                shutil.copy(CASES / "rules" / case, target)
        return tmp_path

    return build


@pytest.fixture
def spice_kit(tmp_path):
    """A kit tree under tmp_path with an empty model folder and empty OSDI files."""
    kit = tmp_path / rules.KIT
    (kit / spiceinit.MODELS).mkdir(parents=True)
    (kit / spiceinit.OSDI).mkdir(parents=True)
    for name in spiceinit.OSDI_MODELS:
        (kit / spiceinit.OSDI / name).write_bytes(b"")
    return tmp_path


@pytest.fixture(scope="session")
def cell_gds(tmp_path_factory):
    """Writes a cell's GDS with its own layout script, once a session."""
    folder = tmp_path_factory.mktemp("gds")
    built = {}

    def build(cell):
        if cell not in built:
            spec = importlib.util.spec_from_file_location(f"layout_{cell}", REPO / "cells" / cell / f"{cell}.py")
            script = importlib.util.module_from_spec(spec)
            spec.loader.exec_module(script)
            built[cell] = script.draw().write(folder / f"{cell}.gds")
        return built[cell]

    return build
