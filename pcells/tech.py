"""Layers and rule values of IHP SG13G2, read from the kit's own files."""

import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mt import kit  # noqa: E402


LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
RULES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


@lru_cache(maxsize=None)
def properties(path=None):
    """[(name, (layer, datatype), fill colour, frame colour)] of every layer that a layer properties file names by number."""
    found = []
    for entry in ElementTree.parse(path or kit.path(LAYER_PROPERTIES)).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        match = re.fullmatch(r"\s*(\d+)/(\d+)\s*", source or "")
        if name and match:
            found.append((name.strip(), (int(match[1]), int(match[2])), entry.findtext("fill-color"), entry.findtext("frame-color")))
    return found


@lru_cache(maxsize=None)
def layers():
    """{'Activ.drawing': (1, 0), ...} from the kit's layer properties."""
    found = {name: key for name, key, _, _ in properties()}
    if not found:
        raise RuntimeError("sg13g2.lyp names no layers")
    return found


def layer(name, purpose="drawing"):
    key = f"{name}.{purpose}"
    try:
        return layers()[key]
    except KeyError:
        raise KeyError(f"the kit's layer table has no {key}") from None


@lru_cache(maxsize=None)
def rules(path=None):
    """Rule values in um (areas in um2), keyed as the kit writes them: 'Act_b', 'NW_c1'."""
    return json.loads(Path(path or kit.path(RULES)).read_text())["drc_rules"]


def rule(name):
    try:
        return float(rules()[name])
    except KeyError:
        raise KeyError(f"the kit's rule table has no {name}") from None
