# Cells of the project
AMPLIFIER = "amp_classab"

# Test cells of the primitives
PAIRS = {
    "diffpair_abba": {"side_a": "M1", "side_b": "M2", "style": "abba"},
    "diffpair_cross": {"side_a": "M1", "side_b": "M2", "style": "cross"},
}

PAIR_PORTS = ("ga", "gb", "da", "db", "s", "vss")
