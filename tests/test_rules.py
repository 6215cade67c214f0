# ------------------------------------------------------------------------------
# test_rules.py   rule tables read from the kit
# ------------------------------------------------------------------------------

import pytest

from seven_carry import rules
from seven_carry.rules import RuleError

# ------------------------------------------------------------------------------
# Kit under PDK_ROOT
# ------------------------------------------------------------------------------


def test_known_values_of_kit(pdk_root):
    table = rules.load(pdk_root=str(pdk_root))
    assert table["NW_c"] == pytest.approx(0.31)
    assert table["NW_a"] == pytest.approx(0.62)
    assert [path.name for path in table.sources] == ["sg13g2_tech_mod.json", "sg13g2_tech_default.json"]


def test_cached_rules_match_load(pdk_root):
    assert rules.rules()["NW_c"] == rules.load()["NW_c"]


def test_text_value_of_kit_is_refused(pdk_root):
    # The kit lists LBE_h as "No value"
    with pytest.raises(RuleError, match=r"rule 'LBE_h' is not a number"):
        rules.load(pdk_root=str(pdk_root))["LBE_h"]


# ------------------------------------------------------------------------------
# Merge order
# ------------------------------------------------------------------------------


def test_default_wins_when_smaller(rule_kit):
    table = rules.load(pdk_root=str(rule_kit(tech="tech.json", default="default.json")))
    assert table["NW_c"] == pytest.approx(0.31)


def test_default_wins_when_larger(rule_kit):
    table = rules.load(pdk_root=str(rule_kit(tech="tech.json", default="default.json")))
    assert table["Gat_a"] == pytest.approx(0.13)


def test_tech_table_alone_supplies_rule(rule_kit):
    table = rules.load(pdk_root=str(rule_kit(tech="tech.json", default="default.json")))
    assert "tech_only" in table
    assert table["tech_only"] == pytest.approx(1.25)


def test_default_table_alone(rule_kit):
    table = rules.load(pdk_root=str(rule_kit(default="default.json")))
    assert table["NW_c"] == pytest.approx(0.31)
    assert "tech_only" not in table
    assert len(table.sources) == 1


def test_integer_value_is_float(rule_kit):
    value = rules.load(pdk_root=str(rule_kit(default="default.json")))["count"]
    assert value == 2.0 and isinstance(value, float)


def test_pdk_root_argument_overrides_environment(rule_kit, monkeypatch, tmp_path):
    root = rule_kit(default="default.json")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "elsewhere"))
    assert rules.load(pdk_root=str(root))["NW_c"] == pytest.approx(0.31)


def test_environment_pdk_root_is_used(rule_kit, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(rule_kit(default="default.json")))
    assert rules.load()["Gat_a"] == pytest.approx(0.13)


# ------------------------------------------------------------------------------
# Broken tables
# ------------------------------------------------------------------------------


def test_missing_default_table(rule_kit):
    root = rule_kit(tech="tech.json")
    with pytest.raises(RuleError, match=r"sg13g2_tech_default\.json is missing"):
        rules.load(pdk_root=str(root))


@pytest.mark.parametrize("side", ["tech", "default"])
def test_garbled_json(rule_kit, side):
    tables = {"tech": "tech.json", "default": "default.json", side: "garbled.json"}
    with pytest.raises(RuleError, match=r"is not valid JSON"):
        rules.load(pdk_root=str(rule_kit(**tables)))


@pytest.mark.parametrize("case", ["no_rules.json", "rules_list.json"])
@pytest.mark.parametrize("side", ["tech", "default"])
def test_table_without_drc_rules(rule_kit, side, case):
    tables = {"tech": "tech.json", "default": "default.json", side: case}
    with pytest.raises(RuleError, match=r"has no drc_rules object"):
        rules.load(pdk_root=str(rule_kit(**tables)))


def test_unknown_rule_is_named(rule_kit):
    table = rules.load(pdk_root=str(rule_kit(tech="tech.json", default="default.json")))
    with pytest.raises(RuleError, match=r"no rule 'NW_zz'"):
        table["NW_zz"]


@pytest.mark.parametrize("name", ["no_value", "flag"])
def test_non_number_value(rule_kit, name):
    table = rules.load(pdk_root=str(rule_kit(default="default.json")))
    with pytest.raises(RuleError, match=rf"rule '{name}' is not a number"):
        table[name]


@pytest.mark.parametrize("name", ["NW_c", "Gat_a"])
def test_non_finite_value(rule_kit, name):
    table = rules.load(pdk_root=str(rule_kit(default="not_a_number.json")))
    with pytest.raises(RuleError, match=rf"rule '{name}'"):
        table[name]


# ------------------------------------------------------------------------------
# Kit lookup
# ------------------------------------------------------------------------------


def test_unsupported_kit(pdk_root):
    with pytest.raises(RuleError, match=r"kit 'nokit' is not supported"):
        rules.load(kit="nokit", pdk_root=str(pdk_root))


@pytest.mark.parametrize("value", [None, ""])
def test_pdk_root_unset(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(RuleError, match=r"PDK_ROOT is not set"):
        rules.load()


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuleError, match=r"holds no ihp-sg13g2"):
        rules.load()


def test_pdk_root_with_kit_as_file(monkeypatch, tmp_path):
    (tmp_path / rules.KIT).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuleError, match=r"holds no ihp-sg13g2"):
        rules.load()
