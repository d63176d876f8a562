import pytest

from birail import rules
from conftest import ROOT


def write(tmp_path, body):
    path = tmp_path / "rules.toml"
    path.write_text(body)
    return path


def full_table():
    return (ROOT / "rules" / "sky130.toml").read_text()


def test_table_reads():
    table = rules.table()
    assert table["poly.2"] == 0.21
    assert table.names() == sorted(rules.USED)


def test_missing_rule(tmp_path):
    body = "\n".join(line for line in full_table().splitlines() if not line.startswith('"poly.2"'))
    with pytest.raises(rules.RuleError, match="missing rules poly.2"):
        rules.table(write(tmp_path, body))


def test_unknown_rule(tmp_path):
    body = full_table() + '"poly.99" = 0.3\n'
    with pytest.raises(rules.RuleError, match="unknown rules poly.99"):
        rules.table(write(tmp_path, body))


def test_lookup_of_absent_rule():
    with pytest.raises(rules.RuleError, match="no rule"):
        rules.table()["m9.1"]


def test_garbled_table(tmp_path):
    with pytest.raises(rules.RuleError, match="not a readable rule table"):
        rules.table(write(tmp_path, "[rule\n\"poly.2\" = "))


def test_missing_table(tmp_path):
    with pytest.raises(rules.RuleError, match="missing"):
        rules.table(tmp_path / "absent.toml")


def test_value_must_be_positive(tmp_path):
    body = full_table().replace('"poly.2" = 0.21', '"poly.2" = "wide"')
    with pytest.raises(rules.RuleError, match="poly.2"):
        rules.table(write(tmp_path, body))


@pytest.mark.parametrize("value", ["0", "0.0", "-0.21", "true"])
def test_value_zero_or_less_refused(tmp_path, value):
    body = full_table().replace('"poly.2" = 0.21', f'"poly.2" = {value}')
    with pytest.raises(rules.RuleError, match="'poly.2' has no positive value"):
        rules.table(write(tmp_path, body))


def test_least_positive_value_reads(tmp_path):
    # one step of the 5 nm grid
    body = full_table().replace('"poly.2" = 0.21', '"poly.2" = 0.005')
    assert rules.table(write(tmp_path, body))["poly.2"] == 0.005
