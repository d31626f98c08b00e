# Kit access
import pytest

from conftest import CASES
from moopa.pdk import GRID_UM, RULES, Kit, KitError


def test_layers_come_from_the_kit():
    kit = Kit()
    assert kit.layer("Metal1", "pin") == (8, 2)
    assert kit.layer("Metal2", "text") == (10, 25)
    assert kit.layer("Activ") == (1, 0)


def test_every_rule_has_a_value():
    kit = Kit()
    values = {name: kit.rule(name) for name in RULES}
    print(values)
    assert all(0 < value <= 10 for value in values.values())
    assert kit.rule("Cnt.a") == pytest.approx(0.16)
    assert kit.rule("TM2.b") == pytest.approx(2.0)


def test_rules_spelled_otherwise_in_the_deck_settings_are_found():
    kit = Kit()
    assert kit.rule("MIM.a") == pytest.approx(1.14)
    assert kit.rule("MIM.b") == pytest.approx(0.6)


def test_grid_is_5_nm():
    assert GRID_UM == pytest.approx(0.005)


def test_unknown_rule_and_layer_fail():
    kit = Kit()
    with pytest.raises(KitError, match="Cnt.z"):
        kit.rule("Cnt.z")
    with pytest.raises(KitError, match="Metal9"):
        kit.layer("Metal9")


def test_nokit_fails():
    with pytest.raises(KitError, match="kit nokit is not installed"):
        Kit("nokit")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit()


def fake_kit(root, layer_properties, rules):
    tech = root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    (tech / "drc" / "rule_decks").mkdir(parents=True)
    (tech / "sg13g2.lyp").write_text(layer_properties)
    (tech / "drc" / "rule_decks" / "sg13g2_tech_default.json").write_text(rules)


def test_garbled_layer_properties_fail(tmp_path):
    fake_kit(tmp_path, (CASES / "garbled.lyp").read_text(), '{"drc_rules": {"grid": 0.005}}')
    with pytest.raises(KitError, match="layer properties"):
        Kit(pdk_root=str(tmp_path))


def test_garbled_rules_fail(tmp_path):
    fake_kit(tmp_path, (CASES / "two_layers.lyp").read_text(), '{"drc_rules": {"grid": 0.0')
    with pytest.raises(KitError, match="DRC deck settings"):
        Kit(pdk_root=str(tmp_path))


def test_missing_rule_fails(tmp_path):
    fake_kit(tmp_path, (CASES / "two_layers.lyp").read_text(), '{"drc_rules": {"grid": 0.005}}')
    kit = Kit(pdk_root=str(tmp_path))
    assert kit.layer("Metal1", "pin") == (8, 2)
    with pytest.raises(KitError, match="Cnt.a is not in the kit"):
        kit.rule("Cnt.a")
