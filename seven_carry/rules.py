# ------------------------------------------------------------------------------
# rules.py   design rule values read from the kit's DRC tables
# ------------------------------------------------------------------------------
"""Rule values by deck name, as the kit's run_drc.py and its decks load them.

run_drc.py takes sg13g2_tech_mod.json from the PyCell library when it is there,
and the decks then merge the default table of the rule decks over it, so a
value of the default table wins. The same order is kept here.
"""

import json
import math
import os
from pathlib import Path

KIT = "ihp-sg13g2"
TECH_TABLE = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
DEFAULT_TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class RuleError(Exception):
    """A rule table that cannot be found or read, or a rule it lacks."""


def kit_dir(kit=KIT, pdk_root=None):
    if kit != KIT:
        raise RuleError(f"kit '{kit}' is not supported; seven_carry is drawn for {KIT} only")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise RuleError(f"PDK_ROOT ({root}) holds no {kit}")
    return path


def _table(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"cannot read rule table {path}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise RuleError(f"rule table {path} is not valid JSON: {error}") from None
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict):
        raise RuleError(f"rule table {path} has no drc_rules object")
    return rules


class Rules:
    """Rule values in um (areas in um2), looked up by deck name such as NW_c."""

    def __init__(self, values, sources):
        self._values = values
        self.sources = sources

    def __getitem__(self, name):
        if name not in self._values:
            raise RuleError(f"no rule '{name}' in {', '.join(map(str, self.sources))}")
        value = self._values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RuleError(f"rule '{name}' is not a number: {value!r}")
        return float(value)

    def __contains__(self, name):
        return name in self._values

    def names(self):
        return list(self._values)


def load(kit=KIT, pdk_root=None):
    base = kit_dir(kit, pdk_root)
    tech, default = base / TECH_TABLE, base / DEFAULT_TABLE
    values, sources = {}, []
    if tech.is_file():
        values.update(_table(tech))
        sources.append(tech)
    if not default.exists():
        raise RuleError(f"rule table {default} is missing")
    values.update(_table(default))
    sources.append(default)
    return Rules(values, sources)


_loaded = None


def rules():
    """The rules of the kit under PDK_ROOT, read once."""
    global _loaded
    if _loaded is None:
        _loaded = load()
    return _loaded
