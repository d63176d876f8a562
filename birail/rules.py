import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "rules" / "sky130.toml"


class RuleError(Exception):
    pass


class Rules:
    def __init__(self, values, source):
        self._values = values
        self.source = source

    def __getitem__(self, name):
        try:
            return self._values[name]
        except KeyError:
            raise RuleError(f"{self.source}: no rule {name!r} in the rule table") from None

    def names(self):
        return sorted(self._values)


def load(path=TABLE, known=None):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RuleError(f"{path}: rule table missing") from None
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: not a readable rule table ({error})") from None
    if set(data) != {"rule"}:
        raise RuleError(f"{path}: expected a single [rule] table, found {sorted(data)}")
    values = {}
    for name, value in data["rule"].items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise RuleError(f"{path}: rule {name!r} has no positive value")
        values[name] = float(value)
    if known is not None:
        unknown = sorted(set(values) - set(known))
        missing = sorted(set(known) - set(values))
        if unknown:
            raise RuleError(f"{path}: unknown rules {', '.join(unknown)}")
        if missing:
            raise RuleError(f"{path}: missing rules {', '.join(missing)}")
    return Rules(values, path)


# Every rule the generator reads. The table holds exactly these.
USED = (
    "difftap.1", "difftap.3", "difftap.8", "difftap.9", "difftap.10", "difftap.11",
    "nwell.1", "nwell.2a",
    "poly.1a", "poly.2", "poly.4", "poly.7", "poly.8",
    "licon.1", "licon.2", "licon.5a", "licon.5c", "licon.7", "licon.8", "licon.8a",
    "licon.11", "licon.14",
    "li.1", "li.3", "li.5", "li.6",
    "ct.1", "ct.2",
    "m1.1", "m1.2", "m1.4", "m1.5", "m1.6",
    "nsd.1", "nsd.2", "nsd.5a", "psd.1", "psd.2", "psd.5a",
)


def table(path=TABLE):
    return load(path, known=USED)
