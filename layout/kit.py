import json
import os
import re
import xml.etree.ElementTree as ElementTree

import pya

TECHNOLOGY = "sg13g2"

# The kit's DRC deck lets this file override the rule values of its PyCell library,
# so it holds the values that DRC checks.
RULES_FILE = "drc/rule_decks/sg13g2_tech_default.json"


class KitError(Exception):
    pass


def load_json(file):
    """JSON from an open file, refusing a key that one object gives twice, where json keeps the last."""

    def unique(pairs):
        keys = [key for key, _ in pairs]
        twice = sorted({key for key in keys if keys.count(key) > 1})
        if twice:
            raise ValueError(f"key {twice[0]!r} is given twice in one object")
        return dict(pairs)

    return json.load(file, object_pairs_hook=unique)


def technology():
    if not pya.Technology.has_technology(TECHNOLOGY):
        raise KitError(f"the kit's technology {TECHNOLOGY} is not loaded; set KLAYOUT_PATH to the kit's libs.tech/klayout")
    return pya.Technology.technology_by_name(TECHNOLOGY)


# LAYER NUMBERS
# Each entry of the layer properties file is named LAYER.PURPOSE, with its source as number/datatype.
def read_layers():
    path = technology().eff_layer_properties_file()
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise KitError(f"cannot read the kit's layer properties {path!r}: {error}")
    layers = {}
    for entry in root.iter():
        name, source = entry.findtext("name"), entry.findtext("source")
        found = re.match(r"(\d+)/(\d+)", source or "")
        if name and found:
            layers[name] = (int(found.group(1)), int(found.group(2)))
    return path, layers


LAYER_FILE, LAYER_TABLE = read_layers()


def layer_number(name, purpose="drawing"):
    key = f"{name}.{purpose}"
    if key not in LAYER_TABLE:
        raise KitError(f"{LAYER_FILE} holds no layer {key}")
    return LAYER_TABLE[key]


# DESIGN RULES
def read_rules():
    path = os.path.join(technology().base_path(), RULES_FILE)
    try:
        with open(path) as file:
            return path, load_json(file)["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise KitError(f"cannot read the kit's rule values {path}: {error}")


RULE_FILE, RULE_TABLE = read_rules()


def rule(name):
    """A rule value of the kit in nm."""
    value = RULE_TABLE.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{RULE_FILE} holds no number for rule {name}")
    scaled = round(value * 1000)
    if abs(value * 1000 - scaled) > 1e-6:
        raise KitError(f"rule {name} of {RULE_FILE} is {value} um, not a whole number of nm")
    return scaled


def drawn(value, minimum, name):
    """A value drawn above the kit's minimum, refused if the kit's minimum ever passes it."""
    if value < minimum:
        raise KitError(f"the drawn {value} nm is below {minimum} nm, the minimum of rule {name} in {RULE_FILE}")
    return value
