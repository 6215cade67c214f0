# ------------------------------------------------------------------------------
# test_environment.py   Makefile checks of PDK_ROOT and FLOW_HOME
# ------------------------------------------------------------------------------

import os
import subprocess

import pytest

from conftest import REPO

# A parent make passes its flags and overrides through these, so they are dropped
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


def dry_run(pdk_root):
    environment = {key: value for key, value in os.environ.items()
                   if key not in MAKE_VARIABLES and key != "PDK_ROOT"}
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(pdk_root)
    return subprocess.run(["make", "-B", "-n", "-C", str(REPO), "spiceinit"], env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("value", [None, "", "   "])
def test_pdk_root_unset(value):
    result = dry_run(value)
    assert result.returncode == 2
    assert "PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2.  Stop." in result.stderr
    assert "seven_carry.spiceinit" not in result.stdout


def test_pdk_root_without_kit(tmp_path):
    result = dry_run(tmp_path)
    assert result.returncode == 2
    assert f"PDK_ROOT ({tmp_path}) holds no ihp-sg13g2.  Stop." in result.stderr
    assert "seven_carry.spiceinit" not in result.stdout


def test_kit_folder_without_libs_tech(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    result = dry_run(tmp_path)
    assert result.returncode == 2
    assert "holds no ihp-sg13g2" in result.stderr


def test_kit_folder_with_libs_tech(tmp_path):
    (tmp_path / "ihp-sg13g2" / "libs.tech").mkdir(parents=True)
    result = dry_run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "PDK_ROOT" not in result.stderr


def test_kit_of_environment(pdk_root):
    result = dry_run(pdk_root)
    assert result.returncode == 0, result.stderr
    assert "-m seven_carry.spiceinit -o build/spice/.spiceinit" in result.stdout


# ------------------------------------------------------------------------------
# FLOW_HOME
# ------------------------------------------------------------------------------

def block_dry_run(flow_home, pdk_root):
    environment = {key: value for key, value in os.environ.items()
                   if key not in MAKE_VARIABLES and key != "FLOW_HOME"}
    environment["PDK_ROOT"] = str(pdk_root)
    if flow_home is not None:
        environment["FLOW_HOME"] = str(flow_home)
    return subprocess.run(["make", "-B", "-n", "-C", str(REPO), "block"], env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("value", [None, "", "   "])
def test_flow_home_unset_stops_the_block_rules(pdk_root, value):
    result = block_dry_run(value, pdk_root)
    assert result.returncode == 2
    lines = [line for line in result.stderr.splitlines() if line.strip()]
    assert len(lines) == 1
    assert lines[0].endswith("FLOW_HOME is not set; point it at the flow folder of OpenROAD-flow-scripts.  Stop.")
    assert "seven_carry.platform" not in result.stdout


def test_flow_home_without_flow_stops_the_block_rules(pdk_root, tmp_path):
    result = block_dry_run(tmp_path, pdk_root)
    assert result.returncode == 2
    assert f"FLOW_HOME ({tmp_path}) holds no OpenROAD-flow-scripts flow.  Stop." in result.stderr
    assert "seven_carry.platform" not in result.stdout


def test_flow_home_unset_leaves_the_library_rules(pdk_root):
    environment = {key: value for key, value in os.environ.items()
                   if key not in MAKE_VARIABLES and key != "FLOW_HOME"}
    environment["PDK_ROOT"] = str(pdk_root)
    result = subprocess.run(["make", "-B", "-n", "-C", str(REPO), "spiceinit"], env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "FLOW_HOME" not in result.stderr
