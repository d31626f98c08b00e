# MOOPA

MOOPA (Matched Offset-Optimised Primitives for Amplifiers) draws matched layout primitives on the IHP SG13G2 process and proves them on one block, amp_classab. The block is a two-stage class-AB amplifier with a rail-to-rail output for a 1.2 V supply, built only from sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd devices.

The amplifier is sized by a script from gm/ID tables of the kit's own models, and its netlist is rendered from that sizing. Its first layout cells are the input pair, drawn in two arrangements, and two of its current mirrors. Each NMOS cell is enclosed in a closed substrate guard ring tied to vss, and each PMOS cell in a closed NWell guard ring tied to vdd.

| Cell | View | Contents |
| --- | --- | --- |
| `amp_classab` | netlist, xschem schematic and symbol | The whole amplifier, from the sizing |
| `diffpair_abba` | layout and netlist | M1 and M2 in one row of units A B B A, with a dummy at each end |
| `diffpair_cross` | layout and netlist | M1 and M2 in two rows, A B over B A, with a dummy at both ends of each row |
| `mirror_nmos` | layout and netlist | The NMOS mirror M10, M11 in one row A B B A, with a dummy at each end, in a substrate ring |
| `mirror_pmos` | layout and netlist | The folded PMOS sources M4, M5 in one interdigitated row, with a dummy at each end, in an NWell ring |
| `cmim_array` | layout and netlist | The Miller capacitors CM1 and CM2 in one common-centroid array of cap_cmim units, in a ring of dummy units and a substrate ring |

## The amplifier

An NMOS input pair (M1, M2) with its tail M3 is folded into PMOS sources (M4, M5) and PMOS cascodes (M6, M7), which feed a cascoded NMOS mirror (M8 to M11). The output devices MOP and MON are driven from the two ends of the summing branch, and a floating class-AB control (MAP, MAN) sets their quiescent current through two translinear loops with the stacks MDP1, MDP2 and MDN1, MDN2. MDP2 and MAP each sit in an NWell tied to their own source. Two cascoded Miller capacitors (CM1 to the source of M7, CM2 to the source of M9) compensate the loop. A constant-gm bias cell with one rppd resistor (RB) and a start-up branch sets every current, and two replica branches give the cascode gates their bias.

| Pin | Direction | Description |
| --- | --- | --- |
| `inp` | input | non-inverting input |
| `inn` | input | inverting input |
| `out` | output | amplifier output |
| `vdd` | supply | 1.2 V supply |
| `vss` | supply | ground and substrate |

## Sizing

`make sizing` sweeps `sg13_lv_nmos` and `sg13_lv_pmos` in ngspice with the kit's corner libraries and caches the gm/ID tables in `build/gmid/`. Each table holds ID/W, gm/ID, gds/ID, VGS, VDSAT, the gate capacitances and the drain junction against VGS, for L of 0.13 to 4 um, VDS of 0.15, 0.3 and 0.6 V, source-bulk voltages of 0 to 0.6 V and finger widths of 0.3 to 10 um, at tt, ss and ff and at -40, 27 and 125 C. A table is swept again only when its deck changes.

`python -m moopa.sizing.amp_classab` then turns the design choices at the top of `moopa/sizing/amp_classab.py` (currents, gm/ID, lengths and densities) into devices, solves both class-AB loops together and evaluates the sized amplifier at the three corners of the specification, at each of them moved to 1.26 V and 125 C, and at every crossing of the plan. It prints the currents, the MAP and MAN split, every headroom margin, A0, UGF, phase and gain margin from a small-signal model of the loop, gm7 + gm9 over gm1, the mirror pole over UGF, the offset sigma from the kit's mismatch coefficients and Iq. A budget that is missed is printed as `MISSED` with its margin, and the script exits non-zero. It writes `build/sizing/amp_classab.json`, which every generator and template reads.

The sizes file lists devices by instance name, in um, with the capacitor arrays and resistors in their own tables:

```json
{"devices": {"M1": {"type": "nmos", "w_unit": 9.16, "l": 2, "units": 6, "fingers": 2}},
 "capacitors": {"CM1": {"w": 8, "l": 8, "units": 8}},
 "resistors": {"RB": {"w": 0.5, "l": 76.33}}}
```

Here `w_unit` is the width of one unit, drawn as `fingers` gates of `w_unit / fingers` each. The netlist repeats each unit as its own instance (`XM4_1` to `XM4_12`) and places no `m=`.

`make study` simulates the rendered netlist as a unity-gain follower at the three corners (operating point with every device's saturation margin, loop gain with the loop broken by a large inductor and capacitor, power-up from 0 V with ramps of 1 us and 100 us, and 200 mismatch samples at tt). It holds the figures to the schematic budgets, compares them with the script's estimates at tt and writes `doc/sizing.rst`, which records the run that made its figures.

## The schematic

`xschem/amp_classab.sch` draws the amplifier with the kit's `sg13_lv_nmos`, `sg13_lv_pmos`, `cap_cmim` and `rppd` symbols and the instance names of the netlist. The bias cell is on the left, the input pair and folded cascode in the middle, and the class-AB control and output stage on the right. Every size is a parameter (`w_M1`, `l_M1`, `ng_M1`, `m_M1`, and `w_CM1`, `l_CM1`, `m_CM1` for the capacitor arrays) that `make netlist` writes from the sizing into `build/netlist/amp_classab.param.spice`. A device's unit count is its `m`, which the kit's devices pass on to the model. The schematic places no `m=` on a subcircuit of the project's own. `xschem/amp_classab.sym` is the block's symbol, with the pins above.

`xschem/amp_classab_tb.sch` places the block as a unit-gain follower with the specification's load (5 pF, and 10 kOhm to 0.6 V) at tt and runs an operating point and an AC sweep. To simulate it by hand, run `make netlist`, then open it from the `xschem` folder with the kit's xschemrc:

```sh
cd xschem
mkdir -p simulations
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit simulations/
PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$PWD xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc amp_classab_tb.sch
```

`make schematic` netlists both schematics with `xschem -n -s -q -x` and the kit's xschemrc, in a HOME of its own under `build/xschem/`, into `build/netlist/amp_classab.xschem.spice` and `build/netlist/amp_classab_tb.xschem.spice`. It stops with an error when xschem or the kit's xschemrc is missing, or when xschem leaves a netlist empty, cut off or with a symbol it could not find.

`make match` compares the schematic's netlist with the one rendered from the sizing, device by device. It checks each device's model, the net on every terminal, W, L, ng, the unit count and the capacitor and resistor sizes. Pins are matched by name, and internal nets whose names differ are matched through the devices that they connect. Every device that differs is named with what differs, and the command exits with 1, or with 2 when a netlist or the parameter file can't be read.

## The differential pair

`moopa/layout/diffpair.py` draws M1 and M2 with the sizes of the sizing file, and places the kit's `nmos` PCells (SG13_dev) as units, each with its own gate bar and contacts on the poly outside Activ. The gates of both sides are strapped on Metal2 on one side of a row, and the sources and drains on Metal2 on the other. In `diffpair_cross` the lower row is drawn mirrored, so that the source strap is shared in the channel between the rows, and the gate and drain straps of the two rows are joined on Metal3. Every dummy has its gate, source and drain tied to the ring on Metal1, so LVS drops it as a shorted device.

| Port | Metal | Net |
| --- | --- | --- |
| `ga` | Metal2 | gate of side A (M1) |
| `gb` | Metal2 | gate of side B (M2) |
| `da` | Metal2 | drain of side A |
| `db` | Metal2 | drain of side B |
| `s` | Metal2 | common source |
| `vss` | Metal1 | substrate ring and dummies |

Each side takes its own unit width from the sizes file, so a changed W reaches the GDS and the rendered netlist together. Both sides must share L, the finger count and the unit count. The unit count must be even in both styles, because an odd count leaves the two centroids apart. A size that the kit's PCell can't draw stops the generator with the device's name and the rule, for example a finger under 0.3 um or off the 10 nm grid, or a length under Gat.a1.

## The current mirror

`moopa/layout/mirror.py` draws two or more devices that share a gate (the reference first, each with its own unit count) as units of the kit's `nmos` or `pmos` PCell in one row. The units are interleaved in a palindrome, so that every device's centroid lies at the middle of the row. Two devices of four units each are placed as A B A B B A B A, and 1:2 as B A B. A row can share one centroid only when at most one device has an odd unit count, which then takes the middle, so other counts (1:1 for example) stop the generator with the devices' names. All devices must share the type and the length. Each end of the row holds a dummy whose gate, source and drain are tied to the ring.

The gates are joined on one Metal2 strap above the row. Below the row each device's drain has its own strap and the sources share one. When the reference is to be diode-connected, a Metal3 jumper past the end of the row joins its drain strap to the gate strap, and its drain is not a port of its own. An NMOS mirror is enclosed in the substrate ring. A PMOS mirror is enclosed in a ring of n+ diffusion in an NWell that covers the whole row, so the ring's net is the body of every device in it.

| Port | Metal | Net |
| --- | --- | --- |
| `g` | Metal2 | common gate |
| `s` | Metal2 | common source |
| `da`, `db`, ... | Metal2 | drain of each device, lettered from the reference on |
| `vss` or `vdd` | Metal1 | guard ring and dummies, the body of the devices |

## The capacitor array

`moopa/layout/cap_array.py` draws the Miller capacitors CM1 and CM2 as one array of equal units of the kit's `cmim` PCell, with the unit size and count of the sizes file. The active units form R rows and C columns, with R x C twice the unit count, R and C even and R no larger than C, as square as that allows. A complete ring of dummy units surrounds them, so every active unit has all eight neighbours. Every unit has the same pitch in x and in y, set by MIM.b, TM1.b and the Metal5 space between the bottom plate and the dummies (Mn.f once the bottom plate is 10 um wide, Mn.e below that). The pitch in x is also wide enough for two TopMetal2 lines a column.

CM1 (A) takes the place in row r and column c where fold(r) + c is even when R is a multiple of 4, where r + fold(c) is even when C is, and where r + c is even otherwise, with fold(i) = min(i, D - 1 - i) over the D rows or columns. The sizing's 8 units a side give the pattern below. Both capacitors share one centroid, the squared and cross terms of a gradient cancel as well, and a half turn about the centre exchanges CM1 and CM2. With 2 units a side the pattern is A B over B A, which a mirror in x exchanges instead.

```
A B A B
B A B A
B A B A
A B A B
```

The Metal5 bottom plates of the active units are merged into one sheet. Via4s take it down to a Metal4 strap across the middle of the array, which runs out to both sides. Each column holds two TopMetal2 lines, the line of CM1 right of the column's centre and the line of CM2 left of it, and each line has TopVia2s only on the top plates of its own capacitor. The lines of CM1 run down to a trunk below the array and the lines of CM2 up to a trunk above it, so every line has the same length and the same via count. Where a half turn exchanges the capacitors, the wiring of CM2 is the wiring of CM1 turned by 180 degrees.

| Port | Metal | Net |
| --- | --- | --- |
| `top_a` | TopMetal2 | top plates of CM1 (`f2` in the amplifier) |
| `top_b` | TopMetal2 | top plates of CM2 (`s9` in the amplifier) |
| `bottom` | Metal4 | the common bottom plate (`out` in the amplifier) |
| `vss` | Metal1 | substrate ring and dummies |

The kit's first terminal (PLUS) is the top plate on TopMetal1 and the second (MINUS) the bottom plate on Metal5. The bottom plate lies nearer the substrate and has the larger capacitance to it, so it takes the driven output.

Every dummy has both plates on vss. Its TopMetal1 plate is extended outwards past its MIM onto TopVia1s on its own Metal5. The dummies' Metal5 forms one frame around the bottom plate, and via stacks at the four corners tie the frame down to the Metal1 of the substrate ring. LVS drops the dummies as shorted devices, so the schematic holds none of them.

The generator stops with the capacitors' names and the rule when the two capacitors differ in unit size or count, when the count is odd, when a unit is under MIM.a or off the 10 nm grid, or when a unit's TopMetal1 plate can't hold the TopVia2s of two TopMetal2 lines (TM2.a, TM2.b, TV2.c and TV2.d). The least unit that is drawn is 6.18 by 2.4 um.

## Shared drawing

The pair, the mirror and the capacitor array share the placing and labelling of units, and the pair and the mirror also share the drawing of rows, gate bars and straps (`moopa/layout/rows.py`). Guard rings and the via stacks that tie to them are drawn by `moopa/layout/guard_ring.py`.

## The layout check

`make check` runs `python -m moopa.check` on every GDS in `build/gds/` and judges what DRC and LVS don't: the guard ring, the dummies and the centroids of each matched primitive. It finds a primitive's units from the labels that the generators write on the Exchange0 text layer (the device name, or `dummy`, at the centre of each unit's Activ). It prints one line for each cell and check, and exits with 1 when a check fails, or with 2 when a GDS is missing, can't be read or holds no labels.

| Check | Fails when |
| --- | --- |
| `labels` | A label is not a device name, lies on no unit, or a unit has no label |
| `ring` | No single closed diffusion loop holds every unit, the implant or well does not suit the devices (pSD over a substrate ring, NWell over an NWell ring and its inside), Metal1 leaves part of the ring's diffusion bare, or contacts along the ring are more than 1 um apart |
| `dummies` | A row of units does not end in a dummy at both sides |
| `centroids` | The area-weighted gate centroids of the devices differ by more than 5 nm in x or in y |

The planted fault `no_substrate_ring` (`tests/faults/no_substrate_ring.patch`) draws the input pair without its ring. `signoff` applies it to a copy of the project, runs `make layout` and expects `make check` to fail.

## Getting started

You need `PDK_ROOT` set to a folder that holds `ihp-sg13g2`, and KLayout, ngspice, xschem 3.4, Magic, Netgen and `signoff` on your PATH. The `signoff` tool is installed on the machine and is not part of this repository. The Python packages are installed into a virtual environment in `.venv`, for which you need Python 3.11 or newer and Debian's `python3-venv`.

Two commands cover normal work:

```sh
make signoff
make test
```

`make signoff` sizes the amplifier, builds every layout and netlist from source and runs sign-off on them. `make test` runs the pytest suite. Both install what they need into the virtual environment first.

## Sign-off

The last line that `signoff` prints decides the result. Only `SIGNOFF PASS` means the block is signed off. `SIGNOFF OPEN` means that every failure found is an item on the pending list in `signoff/pending`, and any other result is a failure.

CI runs `.ci/run`, which takes the same steps, runs `make schematic match check`, prints the pending list and ends with `signoff`, whose exit code it returns.

## Make targets

| Target | Action |
| --- | --- |
| `setup` | Installs missing Debian packages (as root), creates `.venv` and installs the package into it |
| `sizing` | Sweeps or reuses the gm/ID tables in `build/gmid/` and writes `build/sizing/amp_classab.json` |
| `layout` | Runs `sizing`, then draws the test cells into `build/gds/` in KLayout |
| `netlist` | Runs `sizing`, then writes `build/netlist/amp_classab.spice`, its parameter file for the schematic and the test cells' netlists |
| `schematic` | Netlists `xschem/amp_classab.sch` and its testbench with the kit's xschemrc |
| `match` | Runs `netlist` and `schematic`, then compares the two netlists of the amplifier device by device |
| `check` | Checks the guard rings, dummies and centroids of every GDS in `build/gds/` |
| `study` | Runs `netlist`, then simulates the amplifier's schematic and writes `doc/sizing.rst` |
| `signoff` | Runs `setup`, `layout` and `netlist`, then `signoff run signoff/amp_classab.toml` |
| `test` | Runs `setup`, then pytest |
| `clean` | Removes `build/` and `.venv` |

`amp_classab` is listed for sign-off with its netlist and no layout yet, so its specification rows stay open on the pending list until its benches and layout exist. To create the virtual environment from a particular interpreter, set it on the command line (for example `make setup BASE_PYTHON=python3.12`).
