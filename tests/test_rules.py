"""Rule values read by name from the kit's table."""

import pytest

from polsh.rules import RuleError, read_table, rule, table


@pytest.fixture
def fresh_table():
    table.cache_clear()
    yield
    table.cache_clear()


# The kit's table

@pytest.mark.parametrize("name, value", [("NW.b1", 1.8), ("Act.b", 0.21)])
def test_rule_is_read_by_its_deck_name(name, value):
    assert rule(name) == pytest.approx(value, abs=1e-9)


def test_unknown_rule_is_refused_by_name():
    with pytest.raises(RuleError, match=r"NO\.a1"):
        rule("NO.a1")


def test_missing_pdk_root_is_refused(monkeypatch, fresh_table):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT"):
        table()


# Tables of our own

def test_own_table_is_read(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text('{"drc_rules": {"Act_b": 0.21}}')
    assert rule("Act.b", read_table(path)) == pytest.approx(0.21, abs=1e-9)


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(RuleError, match="no rule table"):
        read_table(tmp_path / "rules.json")


@pytest.mark.parametrize("text", ["drc_rules: {}", '{"drc_rules": {'])
def test_table_that_is_not_json_is_refused(tmp_path, text):
    path = tmp_path / "rules.json"
    path.write_text(text)
    with pytest.raises(RuleError, match="no drc_rules table"):
        read_table(path)


def test_binary_table_is_refused(tmp_path):
    path = tmp_path / "rules.json"
    path.write_bytes(b"\x89PNG\r\n\x1a\n\xff\xfe")
    with pytest.raises(RuleError):
        read_table(path)


@pytest.mark.parametrize("text", ['{"rules": {"Act_b": 0.21}}', '{"drc_rules": [0.21]}', "[0.21]"])
def test_json_without_drc_rules_is_refused(tmp_path, text):
    path = tmp_path / "rules.json"
    path.write_text(text)
    with pytest.raises(RuleError, match="no drc_rules table"):
        read_table(path)


@pytest.mark.parametrize("value", ['"0.21"', "null", "true", "[0.21]"])
def test_rule_that_is_no_number_is_refused(tmp_path, value):
    path = tmp_path / "rules.json"
    path.write_text('{"drc_rules": {"Act_b": %s}}' % value)
    with pytest.raises(RuleError, match=r"Act\.b .* not a number"):
        rule("Act.b", read_table(path))


def test_rule_of_nan_is_refused(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text('{"drc_rules": {"Act_b": NaN}}')
    with pytest.raises(RuleError):
        rule("Act.b", read_table(path))


def test_unknown_rule_in_own_table_is_refused(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text('{"drc_rules": {"Act_b": 0.21}}')
    with pytest.raises(RuleError, match=r"Act\.a"):
        rule("Act.a", read_table(path))
