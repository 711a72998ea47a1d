"""Design-rule values, read by name from the table that the kit's KLayout DRC deck checks against."""

import json
import math
import os
from functools import lru_cache
from pathlib import Path

RULE_TABLE = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")


class RuleError(ValueError):
    pass


def read_table(path: Path) -> dict:
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except FileNotFoundError:
        raise RuleError(f"no rule table at {path}") from None
    except (UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError):
        raise RuleError(f"{path} holds no drc_rules table") from None
    if not isinstance(values, dict):
        raise RuleError(f"{path} holds no drc_rules table")
    return values


@lru_cache(maxsize=None)
def table() -> dict:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuleError("PDK_ROOT is not set")
    return read_table(Path(pdk) / RULE_TABLE)


def rule(name: str, values: dict = None) -> float:
    """The value of a rule as the kit's deck names it, such as NW.b1, in um or um2."""
    values = table() if values is None else values
    key = name.replace(".", "_")
    if key not in values:
        raise RuleError(f"the kit's rule table has no rule {name}")
    value = values[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RuleError(f"rule {name} is {value!r}, not a number")
    return float(value)
