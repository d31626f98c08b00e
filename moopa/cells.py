# Cells of the project
AMPLIFIER = "amp_classab"

# Test cells of the primitives
PAIRS = {
    "diffpair_abba": {"side_a": "M1", "side_b": "M2", "style": "abba"},
    "diffpair_cross": {"side_a": "M1", "side_b": "M2", "style": "cross"},
}

# Mirror nets: one gate, a drain per device lettered from the reference on, and the body of the ring
GATE = "g"
LETTERS = "abcdefgh"
BODY = {"nmos": "vss", "pmos": "vdd"}


def pair_ports(device_type):
    """Port names of a pair cell, in the order of its subcircuit, the body of its ring last."""
    return ["ga", "gb", "da", "db", "s", BODY[device_type]]


def mirror_ports(devices, diode=False):
    """Port names of a mirror cell, in the order of its subcircuit."""
    drains = ["d" + letter for letter in LETTERS[:len(devices)]]
    if diode:
        drains = drains[1:]
    return [GATE, "s"] + drains + [BODY[devices[0].type]]


# Test cells of the mirror, the reference first
MIRRORS = {
    "mirror_nmos": {"devices": ("M10", "M11"), "diode": False},
    "mirror_pmos": {"devices": ("M4", "M5"), "diode": False},
}


# Test cell of the Miller capacitors, the top plates on their own ports and the bottom plates shared
CAPACITOR_ARRAYS = {"cmim_array": {"capacitors": ("CM1", "CM2")}}
CAPACITOR_PORTS = ("top_a", "top_b", "bottom", "vss")


# Test cells of the resistors, a pair interleaved in one row and one resistor alone
RESISTORS = {
    "rppd_pair": ("RIN", "RFB"),
    "rb": ("RB",),
}


def resistor_ports(count):
    """Port names of a resistor cell: both ends of each resistor, lettered in order, and the substrate."""
    return [letter + end for letter in LETTERS[:count] for end in "12"] + ["vss"]


# Routed cells: rows of primitives with a channel between them, the test cell of each row with the net of
# each of its straps, and under parts the straps of the routed nets alone
ROUTED = {"input_fold": {"pair": ("M1", "M2"), "sources": ("M4", "M5"), "matched": ("f1", "f2"),
                         "straps": {"diffpair_cross": {"ga": "inn", "gb": "inp", "da": "f1", "db": "f2", "s": "tail"},
                                    "mirror_pmos": {"g": "vbp", "da": "f1", "db": "f2", "s": "vdd"}}}}
for _cell in ROUTED.values():
    _cell["parts"] = {part: {strap: net for strap, net in straps.items() if net in _cell["matched"]}
                      for part, straps in _cell["straps"].items()}
INPUT_FOLD_PORTS = ("inp", "inn", "tail", "vbp", "f1", "f2", "vdd", "vss")
