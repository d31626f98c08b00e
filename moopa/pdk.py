# Kit access
import json
import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KIT = "ihp-sg13g2"
GRID_UM = 0.005
FINGER_GRID_UM = 0.01
MIN_FINGER_UM = 0.3

# Rules the generators use, by their names in the kit's DRC deck
RULES = (
    "Act.b",   # Activ space
    "Cnt.a",   # Cont size
    "Cnt.b",   # Cont space
    "Cnt.c",   # Activ enclosure of Cont
    "Cnt.d",   # GatPoly enclosure of Cont
    "Cnt.e",   # Cont on GatPoly space to Activ
    "Gat.a1",  # least NMOS channel length
    "Gat.b",   # GatPoly space
    "Gat.c",   # GatPoly extension past Activ
    "Gat.d",   # GatPoly space to Activ
    "M1.a",    # Metal1 width
    "M1.b",    # Metal1 space
    "M1.c1",   # Metal1 endcap enclosure of Cont
    "V1.a",    # Via1 size
    "V1.b",    # Via1 space
    "V1.c1",   # Metal1 endcap enclosure of Via1
    "Mn.a",    # Metal2 to Metal5 width
    "Mn.b",    # Metal2 to Metal5 space
    "Mn.d",    # Metal2 to Metal5 area
    "Mn.e",    # Metal2 to Metal5 space next to a line wider than 0.39 um
    "Mn.f",    # Metal2 to Metal5 space next to a wide line
    "Mn.f_w",  # width from which Mn.f applies
    "Vn.a",    # Via2 to Via4 size
    "Vn.b",    # Via2 to Via4 space
    "Vn.c",    # metal enclosure of Via2 to Via4
    "Vn.c1",   # metal endcap enclosure of Via2 to Via4
    "TV1.a",   # TopVia1 size
    "TV1.b",   # TopVia1 space
    "TV1.c",   # Metal5 enclosure of TopVia1
    "TV1.d",   # TopMetal1 enclosure of TopVia1
    "TM1.a",   # TopMetal1 width
    "TM1.b",   # TopMetal1 space
    "TV2.a",   # TopVia2 size
    "TV2.b",   # TopVia2 space
    "TV2.c",   # TopMetal1 enclosure of TopVia2
    "TV2.d",   # TopMetal2 enclosure of TopVia2
    "TM2.a",   # TopMetal2 width
    "TM2.b",   # TopMetal2 space
    "MIM.a",   # MIM width
    "MIM.b",   # MIM space
    "NW.e",    # NWell enclosure of an NWell tie
    "NW.f",    # NWell space to a substrate tie
    "pSD.c1",  # pSD enclosure of p+ Activ in PWell
    "pSD.d",   # pSD space to n+ Activ
    "Rppd.a",  # rppd width
    "Rppd.b",  # pSD enclosure of rppd poly
    "Rppd.d",  # EXTBlock enclosure of rppd poly
    "Sal.c",   # SalBlock extension over poly
)

# Rules that the deck's settings file spells in its own way
SPELLING = {"MIM.a": "Mim_a", "MIM.b": "Mim_b"}


class KitError(RuntimeError):
    """The process kit or one of its files can't be used."""


class Kit:
    def __init__(self, name=KIT, pdk_root=None):
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set, so the kit %s can't be found" % name)
        self.name = name
        self.root = Path(root) / name
        if not self.root.is_dir():
            raise KitError("kit %s is not installed under PDK_ROOT (%s)" % (name, root))
        self.klayout = self.root / "libs.tech" / "klayout"
        tech = self.klayout / "tech"
        self.layers = _read_layer_properties(tech / "sg13g2.lyp")
        self.rules = _read_rules(tech / "drc" / "rule_decks" / "sg13g2_tech_default.json")
        if abs(self.rules["grid"] - GRID_UM) > 1e-9:
            raise KitError("kit grid is %g um, the generators draw on %g um" % (self.rules["grid"], GRID_UM))

    def layer(self, name, purpose="drawing"):
        """(layer, datatype) of a layer, such as layer('Metal1', 'pin')."""
        key = "%s.%s" % (name, purpose)
        if key not in self.layers:
            raise KitError("layer %s is not in the kit's layer properties" % key)
        return self.layers[key]

    def rule(self, name):
        """Value in um of a rule named as in the kit's DRC deck, such as rule('Cnt.b')."""
        if name not in RULES:
            raise KitError("rule %s is not one that the generators use" % name)
        key = SPELLING.get(name, name.replace(".", "_"))
        if key not in self.rules:
            raise KitError("rule %s is not in the kit's DRC deck settings" % name)
        return self.rules[key]


def _read_layer_properties(path):
    if not path.is_file():
        raise KitError("layer properties file %s is missing" % path)
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise KitError("layer properties file %s can't be read: %s" % (path, error))
    layers = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        layers[name.strip()] = (int(layer), int(datatype))
    if "Activ.drawing" not in layers:
        raise KitError("layer properties file %s holds no Activ layer" % path)
    return layers


def _read_rules(path):
    if not path.is_file():
        raise KitError("DRC deck settings %s are missing" % path)
    try:
        return json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError) as error:
        raise KitError("DRC deck settings %s can't be read: %s" % (path, error))
