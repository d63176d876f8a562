import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from birail import rules  # noqa: E402


def rules_with(changes):
    """The rule table with some values changed."""
    table = rules.table()
    values = {name: table[name] for name in rules.USED}
    values.update(changes)
    return rules.Rules(values, "case")
