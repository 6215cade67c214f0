# ------------------------------------------------------------------------------
# conftest.py   shared fixtures of the seven_carry tests
# ------------------------------------------------------------------------------

import importlib.util
import os
import shutil
from pathlib import Path

import pytest

from liberty.parser import parse_liberty

from seven_carry import characterise, rules, spiceinit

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


# ------------------------------------------------------------------------------
# Characterised schematics
# ------------------------------------------------------------------------------

def project(tmp_path, cells):
    """A project root with the locked limits and the named test netlists and LEF stand-ins."""
    (tmp_path / "signoff").mkdir()
    shutil.copy(REPO / characterise.LIMITS, tmp_path / characterise.LIMITS)
    for folder in ("build/extracted", "build/lef"):
        (tmp_path / folder).mkdir(parents=True)
    for cell in cells:
        shutil.copy(CASES / "characterise" / f"{cell}.spice", tmp_path / characterise.NETLIST.format(cell=cell))
        shutil.copy(CASES / "characterise" / f"{cell}.lef", tmp_path / characterise.LEF.format(cell=cell))
    return tmp_path


@pytest.fixture(scope="session")
def schematic_libraries(tmp_path_factory):
    """tt Liberty of XOR2_DCVSL_1 and FA_HYB_1 on their schematic netlists, on a coarse grid, once a session."""
    root = project(tmp_path_factory.mktemp("characterise"), ["XOR2_DCVSL_1", "FA_HYB_1"])
    patch = pytest.MonkeyPatch()
    patch.setattr(characterise, "SLEWS", (10e-12, 200e-12, 1.5e-9))
    patch.setattr(characterise, "LOADS", (0.5e-15, 10e-15, 150e-15))
    patch.setattr(characterise, "GRIDS", {})
    try:
        budgets = characterise.characterise(["XOR2_DCVSL_1", "FA_HYB_1"], root, ["tt"], jobs=2)
    finally:
        patch.undo()
    text = (root / "build" / "lib" / "seven_carry_tt_1p20V_25C.lib").read_text()
    cells = {cell.args[0]: cell for cell in parse_liberty(text).get_groups("cell")}
    return root, text, cells, budgets
