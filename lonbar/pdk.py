"""Process kit selection and the kit's own layer table."""

import json
import math
import os
import re
from functools import lru_cache
from pathlib import Path

KNOWN_KITS = ("ihp-sg13g2",)
DEFAULT_KIT = "ihp-sg13g2"

GRID_UM = 0.005
DBU_UM = 0.001


class KitError(ValueError):
    pass


def check_kit(name):
    if not isinstance(name, str) or name not in KNOWN_KITS:
        raise KitError(f"unknown process kit {name!r}: the only known kit is {KNOWN_KITS[0]}")
    return name


def kit_root(name=DEFAULT_KIT):
    check_kit(name)
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set, so the kit's layer table cannot be read")
    root = Path(base) / name
    if not root.is_dir():
        raise KitError(f"kit {name} not found under PDK_ROOT ({root})")
    return root


def layer_table_path(name=DEFAULT_KIT):
    return kit_root(name) / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


@lru_cache(maxsize=None)
def layer_table(name=DEFAULT_KIT):
    """Map 'Layer.purpose' to (layer, datatype) from the kit's KLayout layer properties."""
    path = layer_table_path(name)
    if not path.is_file():
        raise KitError(f"layer table {path} is missing")
    text = path.read_text()
    table = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        label = re.search(r"<name>\s*([^<]+?)\s*</name>", block)
        source = re.search(r"<source>\s*(\d+)/(\d+)", block)
        if label and source:
            table[label.group(1)] = (int(source.group(1)), int(source.group(2)))
    if "Activ.drawing" not in table or "Metal1.drawing" not in table:
        raise KitError(f"layer table {path} has no Activ or Metal1 entry")
    return table


def layer(key, name=DEFAULT_KIT):
    """(layer, datatype) of a 'Layer.purpose' key; the purpose defaults to drawing."""
    if "." not in key:
        key += ".drawing"
    table = layer_table(name)
    if key not in table:
        raise KitError(f"layer {key} is not in the layer table of {name}")
    return table[key]


def on_grid(value_um):
    """True when a coordinate in um lies on the 5 nm grid."""
    steps = value_um / GRID_UM
    return math.isclose(steps, round(steps), abs_tol=1e-6)


def snap(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 6)


def snap_up(value_um):
    return round(math.ceil(value_um / GRID_UM - 1e-9) * GRID_UM, 6)


def um(value_um):
    """A length as the layout rules print it: two decimals, three on a 5 nm step (0.30, 0.205)."""
    hundredths = value_um * 100
    if math.isclose(hundredths, round(hundredths), abs_tol=1e-6):
        return f"{value_um:.2f}"
    return f"{value_um:.3f}"


def drc_rules_path(name=DEFAULT_KIT):
    return kit_root(name) / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"


@lru_cache(maxsize=None)
def drc_rules(name=DEFAULT_KIT):
    """Rule values of the kit's KLayout deck, by the deck's own keys (LU_b, Mn_e_w)."""
    path = drc_rules_path(name)
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except FileNotFoundError:
        raise KitError(f"rule table {path} is missing") from None
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as error:
        raise KitError(f"rule table {path} cannot be read ({error})") from None
    if not isinstance(table, dict):
        raise KitError(f"rule table {path} has no drc_rules table")
    return table


def rule(key, name=DEFAULT_KIT):
    """One rule value in um from the kit's deck."""
    value = drc_rules(name).get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KitError(f"rule {key} is not a number in the rule table of {name}: {value!r}")
    return float(value)
