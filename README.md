# MOOPA

MOOPA (Matched Offset-Optimised Primitives for Amplifiers) draws matched layout primitives on the IHP SG13G2 process and proves them on one block, amp_classab. The block is a two-stage class-AB amplifier with a rail-to-rail output for a 1.2 V supply, built only from sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd devices.

The first cells are the amplifier's input pair, drawn in two arrangements. Each side of the pair is 40/1 um, laid out as 4 units of 10/1 um, and each cell is enclosed in a closed substrate guard ring tied to vss.

| Cell | Arrangement |
| --- | --- |
| `diffpair_abba` | One row of units A B B A, with a dummy at each end |
| `diffpair_cross` | Two rows, A B over B A, with a dummy at both ends of each row |

## The differential pair

`moopa/layout/diffpair.py` places the kit's `nmos` PCells (SG13_dev) as units, each with its own gate bar and contacts on the poly outside Activ. The gates of both sides are strapped on Metal2 on one side of a row, and the sources and drains on Metal2 on the other. In `diffpair_cross` the lower row is drawn mirrored, so that the source strap is shared in the channel between the rows, and the gate and drain straps of the two rows are joined on Metal3. Every dummy has its gate, source and drain tied to the ring on Metal1, so LVS drops it as a shorted device.

| Port | Metal | Net |
| --- | --- | --- |
| `ga` | Metal2 | gate of side A (M1) |
| `gb` | Metal2 | gate of side B (M2) |
| `da` | Metal2 | drain of side A |
| `db` | Metal2 | drain of side B |
| `s` | Metal2 | common source |
| `vss` | Metal1 | substrate ring and dummies |

Each side takes its own unit width from the sizes file, so a changed W reaches the GDS and the rendered netlist together. Both sides must share L, the finger count and the unit count. The unit count must be even in both styles, because an odd count leaves the two centroids apart. A size that the kit's PCell can't draw stops the generator with the device's name and the rule, for example a finger under 0.3 um or off the 10 nm grid, or a length under Gat.a1.

The sizes file lists devices by instance name, in um:

```json
{"devices": {"M1": {"type": "nmos", "w_unit": 10.0, "l": 1.0, "units": 4, "fingers": 2}}}
```

Here `w_unit` is the width of one unit, drawn as `fingers` gates of `w_unit / fingers` each.

## Getting started

You need `PDK_ROOT` set to a folder that holds `ihp-sg13g2`, and KLayout, ngspice, Magic, Netgen and `signoff` on your PATH. The `signoff` tool is installed on the machine and is not part of this repository. The Python packages are installed into a virtual environment in `.venv`, for which you need Python 3.11 or newer and Debian's `python3-venv`.

Two commands cover normal work:

```sh
make signoff
make test
```

`make signoff` builds every layout and netlist from source and runs sign-off on them. `make test` runs the pytest suite. Both install what they need into the virtual environment first.

## Sign-off

The last line that `signoff` prints decides the result. Only `SIGNOFF PASS` means the block is signed off. `SIGNOFF OPEN` means that every failure found is an item on the pending list in `signoff/pending`, and any other result is a failure.

CI runs `.ci/run`, which takes the same steps, prints the pending list and ends with `signoff`, whose exit code it returns.

## Make targets

| Target | Action |
| --- | --- |
| `setup` | Installs missing Debian packages (as root), creates `.venv` and installs the package into it |
| `layout` | Draws `build/gds/diffpair_abba.gds` and `build/gds/diffpair_cross.gds` in KLayout |
| `netlist` | Writes `build/netlist/diffpair_abba.spice` and `build/netlist/diffpair_cross.spice` |
| `signoff` | Runs `setup`, `layout` and `netlist`, then `signoff run signoff/amp_classab.toml` |
| `test` | Runs `setup`, then pytest |
| `clean` | Removes `build/` and `.venv` |

The first sizing is in `moopa/sizing/first_cut.json`. To create the virtual environment from a particular interpreter, set it on the command line (for example `make setup BASE_PYTHON=python3.12`).
