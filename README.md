# MOOPA

MOOPA (Matched Offset-Optimised Primitives for Amplifiers) draws matched layout primitives on the IHP SG13G2 process and proves them on one block, amp_classab. The block is a two-stage class-AB amplifier with a rail-to-rail output for a 1.2 V supply, built only from sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd devices.

The amplifier is sized by a script from gm/ID tables of the kit's own models, and its netlist is rendered from that sizing. Its layout cells so far are the input pair in two arrangements, two of its current mirrors, the Miller capacitor array, two rows of rppd resistors and the first routed cell, which joins the input pair to its folded sources. Each NMOS, capacitor and resistor cell is enclosed in a closed substrate guard ring tied to vss, and each PMOS cell in a closed NWell guard ring tied to vdd.

## Getting started

You need `PDK_ROOT` set to a folder that holds `ihp-sg13g2`, and KLayout, ngspice, xschem 3.4, Magic, Netgen and `signoff` on your PATH. The `signoff` tool is installed on the machine and is not part of this repository, and the project needs it for sign-off. The Python packages are installed into a virtual environment in `.venv`, for which you need Python 3.11 or newer and Debian's `python3-venv`.

Two commands cover normal work:

```sh
make signoff
make test
```

`make signoff` sizes the amplifier, builds every layout and netlist from source, stops if the sizing misses a budget (`make budgets`) and runs sign-off on the views. `make test` runs the pytest suite. Both install what they need into the virtual environment first.

The last line that `signoff` prints decides the result. Only `SIGNOFF PASS` means the block is signed off. `SIGNOFF OPEN` means that every failure found is an item on the pending list in `signoff/pending`, and any other result is a failure. `amp_classab` is listed for sign-off with its netlist and no layout yet. `signoff` measures each row that has a bench on the schematic as the item `ROW/schematic`, and the rows stay open on the pending list until the amplifier is laid out and extracted.

CI runs `.ci/run`, which takes the same steps, runs `make budgets`, `make generated schematic match check`, prints the figures of `make passives`, `make routed` and `make bench-generated` (writing their reports into `build/`), runs `make step` and `make test`, prints the pending list and ends with `signoff`, whose exit code it returns.

## Drawing your own cells

`python -m moopa.generate KIND NAME` draws one primitive at the sizes you give, where KIND is `pair`, `mirror`, `caps` or `resistors`. It draws the cell with the same code as the test cells, renders its netlist from the same template, runs the layout check of `moopa.check` on it, and then writes `NAME.gds` and `NAME.spice` into the folder given with `--out` (the current folder by default). It prints the check's lines, the ports with their metal and pin box, and the cell's size and area in um. For example:

```sh
python -m moopa.generate pair pair_p --type pmos --w 2 --l 0.5 --fingers 2 --units 4 --style cross --out my_cells
```

The same is available from Python, one function a primitive (`pair`, `mirror`, `caps` and `resistors`, and `from_sizes` for a sizes file). Each returns the drawn cell, which holds the layout (`drawing.layout`), the netlist text (`netlist`), the ports, the size and the area, and which writes itself with `write(folder)` and checks itself with `check()`:

```python
from moopa import generate

cell = generate.mirror("mirror_n4", type="nmos", w=2, l=1, units=(1, 4), fingers=2)
assert all(result.passed for result in cell.check())
print(cell.summary)
print("ports", " ".join(port[0] for port in cell.ports))
print("area %.1f um2" % cell.area)
cell.write("my_cells")
```

| Option | Kind | Meaning |
| --- | --- | --- |
| `--type nmos` or `pmos` | pair, mirror | device type, `sg13_lv_nmos` or `sg13_lv_pmos` |
| `--w`, `--l` | every kind | width of a unit (drawn as `--fingers` gates of w / fingers each) and its length, the width and length of a capacitor unit, or of one resistor segment, in um (at most 1000 um wide in gates of at most 10 um and 10 um long for a device, 25 um for a capacitor unit, 1000 um for a segment) |
| `--fingers` | pair, mirror | gates of a unit (1 unless given, at most 100) |
| `--units` | pair, mirror, caps | units of each side of a pair, of each capacitor, or of each device of a mirror, the reference first (for example `1,4`), at most 256 each, with all units and dummies spanning at most 1200 um in x and in y |
| `--segments` | resistors | segments of one resistor, or of each resistor of a pair (for example `2,4`), at most 256 each, with all segments and dummies spanning at most 1200 um in x and in y |
| `--style abba` or `cross` | pair | one row A B B A, or two rows A B over B A (cross unless given) |
| `--diode` | mirror | joins the reference's drain to the gate |
| `--ring-width` | every kind | width of the guard ring in um, on the 0.01 um grid (0.36 um, the least, unless given, at most 10 um) |
| `--names` | every kind | device, capacitor or resistor names for the labels and the netlist, separated by commas |
| `--sizes FILE` | every kind | takes the sizes from a file of the same form as the sizing's, with `--names` picking its entries |
| `--folder` | every kind | run folder for the check's files, which is kept (a temporary folder unless given) |
| `--force` | every kind | writes over a file at an output's place that the command did not write, or that was changed since |

NMOS devices, capacitors and resistors are enclosed in the substrate ring (`vss`), and PMOS devices in the NWell ring (`vdd`). A pair takes two devices of one type, length, finger count and even unit count. A mirror takes devices of one type and length, at most one of them with an odd unit count. An array takes two capacitors of one unit size and an even unit count each, and a resistor row takes one resistor or a pair of one segment size. The rules and limits of each primitive are those of its section below.

Sizes that the kit or the pattern can't take stop the command with a message that names the device and the rule (a length under Gat.a1, for example), and nothing is written. An unknown kind, a missing option, a sizes file that is not valid JSON or that has an entry with a missing field, a size that is not positive, not finite, off the 5 nm grid, past its bound or of the wrong type, and a cell that fails the layout check stop it the same way. The Python functions raise `SizeError` for each of these, naming the device and the field.

The paths are checked before anything is drawn. An `--out` or `--folder` that is a file, lies under a file or can't be written, a `--sizes` that is missing or is not a file, and a cell name too long for a file name (over 200 characters) each stop the command with a message that names the option and the path. The command keeps a SHA-256 digest of every file that it writes in a `.moopa` folder beside it, in the form that `sha256sum -c` reads. It writes over a file only where the file still matches its digest, so a cell that you edited in KLayout or a netlist with a line added is left as it is unless you give `--force` (or `force=True` in Python). A read-only file is never written over, and the sizes file that the command reads is never an output. `NAME.gds` and `NAME.spice` are written under temporary names and then renamed, so a run writes both or neither. The check's GDS in the run folder follows the same rules. A run that fails, or that is stopped by an interrupt or SIGTERM, removes its temporary folder. Note that outputs written before the digests were kept have none, so the command refuses to write over them until you delete them or give `--force`.

A command draws, checks and writes a cell of the generated set in 0.6 to 0.8 s, and a pair of 64 units a side in 1.4 s (timed with two cores at 052a9e5), most of it spent loading the kit's PCell library into Python. The library runs in the command's own process (the `klayout` package of `.venv`), with the preprocessed modules that it writes kept in a temporary folder of the run's own.

`make layout SIZES=FILE` draws the test cells from your own sizes file, which must hold every device of the test cells. The file is only read, and the sizing is not run then. Set `LAYOUT_OUT` for another output folder and `LAYOUT_CELLS` to draw some cells only (for example `LAYOUT_CELLS=mirror_nmos,rb`).

### The generated set

`make generated` draws five cells at sizes unlike the amplifier's from `tests/cases/generated.json` into `build/generated/`, with one command each. They are signed off beside the test cells, and `make check` checks them too.

| Cell | Contents | Size (um) | Area (um2) |
| --- | --- | --- | ---: |
| `pair_pmos_short` | PMOS pair MPA, MPB in two rows A B over B A, 4 units of 2 um by 0.5 um a side, 2 fingers a unit, in an NWell ring | 16.23 x 10.82 | 175.61 |
| `pair_pmos_abba` | PMOS pair MPC, MPD in one row A B B A, 4 units of 1.5 um by 0.35 um a side, in an NWell ring 1 um wide | 16.29 x 8.44 | 137.49 |
| `mirror_nmos_1to4` | NMOS mirror MNR, MNO of ratio 1 to 4 (B B A B B), units of 2 um by 1 um with 2 fingers, in a substrate ring | 24.52 x 5.70 | 139.76 |
| `cmim_6u5` | cap_cmim array of CA and CB, 4 units of 6.5 um by 6.5 um each, in a ring of dummy units and a substrate ring | 54.08 x 39.48 | 2135.1 |
| `rppd_1to2` | rppd pair RIN2, RFB2 of 2 and 4 segments of 1 um by 10 um, in one row (B A B B A B), in a substrate ring | 12.79 x 15.10 | 193.13 |

The sizes are those that the command printed and the areas are signoff's area figures, both from the run at 052a9e5. The area that the command prints (the cell's bounding box) agreed with signoff's figure for all five cells to the 0.1 um2 that it prints.

`make bench-generated` simulates the set with one deck, `benches/generated.spice`, at tt, 27 C and 1.2 V, first on the netlists of `build/generated/` and then on those that `signoff extract` writes from the layouts into `build/extracted/`. The deck measures the drain currents of both sides of each PMOS pair with equal gates and drains and their imbalance, the mirror's output over its reference current at 10 uA and equal drain voltages, R(b1 to b2) over R(a1 to a2) of the resistor pair, and the capacitance from each top plate of `cmim_6u5` to its bottom plate at 1 MHz. On the schematic each figure that has a hand value must lie within 1e-3 of it, so a netlist with a unit too many or too few or a port swapped stops the target. The hand values are an imbalance of 0, the ratios 4, 2 and 1, and each capacitance from the kit's cap_cmim area and perimeter coefficients. The figures after extraction are written beside those of the schematic, without a limit, into `doc/generated.md` (set `GENERATED_REPORT` to write the report elsewhere). Note that a capacitor unit with its plates swapped is not seen, because cap_cmim has the same capacitance from either plate. In the run at c8dba36 the extracted ratio of `rppd_1to2` came out 0.027 % under 2, because the Metal2 of a ratio pair is not in ratio, and each capacitance of `cmim_6u5` 1.44 % over its hand value from the wiring. The pairs and the mirror are extracted with C only, so their DC figures after extraction repeat those of the schematic.

The target runs `python -m moopa.generated --netlists build/generated --extracted build/extracted --report FILE`, which you can also run on the schematic netlists alone by leaving out `--extracted`. Every figure must be printed once as a finite number, and a missing figure, an ngspice error or a cut output stops it.

## Cells

The sections after this table describe each cell and the tools around it, and serve as the reference part of this guide.

| Cell | View | Contents |
| --- | --- | --- |
| `amp_classab` | netlist, xschem schematic and symbol | The whole amplifier, from the sizing |
| `diffpair_abba` | layout and netlist | M1 and M2 in one row of units A B B A, with a dummy at each end |
| `diffpair_cross` | layout and netlist | M1 and M2 in two rows, A B over B A, with a dummy at both ends of each row |
| `mirror_nmos` | layout and netlist | The NMOS mirror M10, M11 in one row A B B A, with a dummy at each end, in a substrate ring |
| `mirror_pmos` | layout and netlist | The folded PMOS sources M4, M5 in one interdigitated row, with a dummy at each end, in an NWell ring |
| `cmim_array` | layout and netlist | The Miller capacitors CM1 and CM2 in one common-centroid array of cap_cmim units, in a ring of dummy units and a substrate ring |
| `rppd_pair` | layout and netlist | The FFT bench's resistors RIN and RFB, interleaved in one row of rppd segments, in a substrate ring |
| `rb` | layout and netlist | The bias resistor RB as one row of rppd segments, in a substrate ring |
| `input_fold` | layout and netlist | The pair of `diffpair_cross` under the folded sources of `mirror_pmos`, with f1 and f2 routed through the channel between them |

The five cells of the generated set, at sizes unlike the amplifier's, are listed in the section on drawing your own cells.

## The amplifier

An NMOS input pair (M1, M2) with its tail M3 is folded into PMOS sources (M4, M5) and PMOS cascodes (M6, M7), which feed a cascoded NMOS mirror (M8 to M11). The output devices MOP and MON are driven from the two ends of the summing branch, and a floating class-AB control (MAP, MAN) sets their quiescent current through two translinear loops with the stacks MDP1, MDP2 and MDN1, MDN2. MDP2 and MAP each sit in an NWell tied to their own source. Two cascoded Miller capacitors (CM1 to the source of M7, CM2 to the source of M9) compensate the loop. Their top plates are on those sources, and their bottom plates, which lie nearer the substrate and carry the larger parasitic capacitance, are on `out`, which is driven. A constant-gm bias cell with one rppd resistor (RB, drawn as four segments in series) and a start-up branch sets every current, and two replica branches give the cascode gates their bias.

| Pin | Direction | Description |
| --- | --- | --- |
| `inp` | input | non-inverting input |
| `inn` | input | inverting input |
| `out` | output | amplifier output |
| `vdd` | supply | 1.2 V supply |
| `vss` | supply | ground and substrate |

## Sizing

`make sizing` sweeps `sg13_lv_nmos` and `sg13_lv_pmos` in ngspice with the kit's corner libraries and caches the gm/ID tables in `build/gmid/`. Each table holds ID/W, gm/ID, gds/ID, VGS, VDSAT, the gate capacitances and the drain junction against VGS, for L of 0.13 to 4 um, VDS of 0.15, 0.3 and 0.6 V, source-bulk voltages of 0 to 0.6 V and finger widths of 0.3 to 10 um, at tt, ss and ff and at -40, 27 and 125 C. A table is swept again only when its deck changes.

`python -m moopa.sizing.amp_classab` then turns the design choices at the top of `moopa/sizing/amp_classab.py` (currents, gm/ID, lengths and densities) into devices, solves both class-AB loops together and evaluates the sized amplifier at the three corners of the specification, at each of them moved to 1.26 V and 125 C, and at every crossing of the plan. It prints the currents, the MAP and MAN split, every headroom margin, A0, UGF, phase and gain margin from a small-signal model of the loop, gm7 + gm9 over gm1, the mirror pole over UGF, the offset sigma from the kit's mismatch coefficients and Iq. It then prints every resistor with its segments and resistance, and the ratio sigma of the FFT bench's feedback pair. It writes `build/sizing/amp_classab.json`, which every generator and template reads, with every budget row in its `budgets` table. A budget that is missed is printed as `MISSED` with its margin, and the sizes are written all the same, so a weakened design (a planted fault, for example) still reaches the netlist, the layout and the benches. The script exits non-zero only when it can't size, for example when a table is missing or a loop does not solve.

`make budgets` is the gate. It runs `python -m moopa.sizing.budget build/sizing/amp_classab.json`, which judges the rows that the sizing wrote without sizing again, prints them and names each missed budget. It exits with 1 when a budget is missed, and with 2 when the file or its rows can't be read or a row (a budget at one point) is given twice. Rows are counted from 1 in its messages. CI and `make signoff` run it after the sizing.

The sizes file lists devices by instance name, in um, with the capacitor arrays and resistors in their own tables:

```json
{"devices": {"M1": {"type": "nmos", "w_unit": 9.16, "l": 2, "units": 6, "fingers": 2}},
 "capacitors": {"CM1": {"w": 8, "l": 8, "units": 8}},
 "resistors": {"RB": {"w": 0.5, "l": 18.87, "segments": 4}},
 "matching": {"RIN/RFB": {"ratio_sigma_pct": 0.133}}}
```

Here `w_unit` is the width of one unit, drawn as `fingers` gates of `w_unit / fingers` each. The netlist repeats each unit as its own instance (`XM4_1` to `XM4_12`) and places no `m=`.

Every number in the file must be finite. If you write `NaN`, `Infinity` or a number past the float range (such as `1e999`) anywhere in it, even under `estimates`, the generators and the netlist stop with an error that names the entry and the field, and write nothing. A few sizes also have an upper bound, far above what a matched block needs, so that a mistyped size can't draw a cell that no chip would hold:

| Field | Largest value | Reason |
| --- | --- | --- |
| device `units` | 256 | a pair or a two-device mirror at this count draws and checks in seconds |
| capacitor `units` | 256 | the array of two such capacitors draws and checks in seconds |
| resistor `segments` | 256 | a pair at this count with 1 mm segments draws and checks in seconds |
| resistor `l` | 1000 um | the kit gives 1 mm as the longest rppd (`rppd_maxL`) |

A resistor is drawn as `segments` equal straight rppd segments joined in series on metal, and its `w` and `l` are those of one segment. Every resistor entry must give `segments` as a positive whole number. The sizing solves the segment length on the 0.01 um grid so that all segments in series, each with its two contact ends, give the wanted resistance at tt and 27 C. The netlist renders RB as `XRB_1` to `XRB_4` in series from `sb` to `vss`, with the nets between them named `rb1` to `rb3`. The resistors table also holds RIN and RFB, the input and feedback resistors of the FFT bench (an inverting gain of -1, 20 kOhm each), which have an even segment count so that their segments can be interleaved. `matching` gives the one-sigma error of their ratio in percent, from the kit's rppd mismatch as R3-CMC scales it with each segment's W and L.

`make study` runs the decks of `benches/` on the rendered netlist at the three corners (the `supply` bench's operating point with every device's saturation margin printed too, the `loop`, `powerup` and `step` benches, and 200 mismatch samples of the `supply` bench at tt). It holds the figures to the schematic budgets, compares them with the script's estimates at tt and writes `doc/sizing.rst`, which records the run that made its figures.

## Benches

Each bench is a plain ngspice deck in `benches/` and the only copy of its circuit. `signoff` runs the decks of the specification's rows at every corner, and `make study`, `make step` and the tests render the same decks with the corner's models, temperature and `{vdd}`. Every bench holds the amplifier as a unity-gain follower with its input at 0.6 V and the specification's load of 5 pF in parallel with 10 kOhm to 0.6 V.

| Bench | Circuit | Figures | Rows |
| --- | --- | --- | --- |
| `loop` | loop broken between `out` and `inn` by a probe that injects a voltage, then a current (Tian's method, two AC runs from 10 Hz to 3 GHz) | `dc_gain_db`, `ugf_mhz`, `pm_deg`, `gm_db` | `dc_gain`, `ugf`, `phase_margin`, `gain_margin` |
| `supply` | no signal, operating point | `iq_ua`, the whole current from `vdd` | `iq`, `iq_hot_high` |
| `powerup` | `vdd` ramped from 0 V in `{tramp}` with every node discharged | `out_error_mv`, the size of the output's error 20 us after the ramp, and `iq_ua` then | `powerup`, `powerup_cold` |
| `step` | input stepped up by 10 mV | `overshoot_pct`, `settle_ns` to 1 % of the step, `worst_ratio` | none; `make step` |
| `loop_break` | loop closed at DC through 1 MH and opened at AC through 1 F | as `loop` | none; the loop's second simulation |

The loop bench's post, `python -m moopa.benches loop`, reads the two runs that the deck writes into its run folder, computes the loop gain from them, prints the figures and draws a Bode plot into `build/plots/loop_RUN.png` with the crossover and every -180 deg crossing marked. The gain margin is the least over every -180 deg crossing. If the phase never reaches -180 deg below 3 GHz, the post prints a note and no margin, so the row `gain_margin` is not measured and fails. A sweep that stops below 1 GHz or holds fewer than 40 points a decade is refused, and the post exits with 1 on a missing, empty or garbled file, which voids the run.

`powerup` prints the size of the error because `as_printed = ["out_error_mv"]` in `signoff/amp_classab.toml` also drops the sign check, and a dead block's error is negative. The flag is needed because a good block's error of a few tenths of a mV would otherwise look misprinted against the 5 mV row.

No row reads `step`, so `signoff` does not run it. `make step` runs it at each corner, prints its figures and draws the response into `build/plots/step_CORNER.png`. The settling time runs from the step to the last time the output lies outside 1 % of the step (100 uV) about its final value. After the output first reaches its final value, the record is split at each crossing of that value and the largest deviation of each part is an extremum. Every extremum outside the band must be at most half of the one before it, or the target fails. Extrema inside the band are not judged, because the mirror's pole-zero doublet leaves a slow tail of a few tens of uV after the ringing has died.

The probe is checked against `loop_break` at tt in `tests/test_benches.py`: the DC gain must agree within 0.5 dB and the phase margin within 2 deg. The same test file compares the step's overshoot and settling time with ngspice's own `meas` of the same run at ff_cold.

Figures on the schematic, from `signoff run --only spec` at 56bdc1f (powerup rows: both ramps) and `make step` at cf45b39:

| Figure | tt | ss_hot | ff_cold | Row |
| --- | --- | --- | --- | --- |
| DC gain (dB) | 74.23 | 69.06 | 77.21 | at least 60 |
| Unity-gain frequency (MHz) | 25.54 | 19.14 | 34.89 | at least 15 |
| Phase margin (deg) | 66.04 | 68.20 | 60.90 | at least 55 |
| Gain margin (dB) | 9.98 | 11.69 | 8.16 | at least 6 |
| Iq (uA) | 139.6 | 155.1 | 135.5 | at most 250 |
| Iq at 1.26 V, 125 C (uA) | 196.9 | 167.5 | 235.0 | at most 250 |
| Power-up error (mV) | 0.217 | 0.245 | 0.218 | at most 5 |
| Power-up error at 1.14 V, -40 C (mV) | 0.149 | 0.113 | 0.189 | at most 5 |
| Step overshoot (%) | 0.75 | 0.75 | 8.98 | |
| Step settling to 1 % (ns) | 19.6 | 22.0 | 25.6 | |
| Step, largest ratio of successive extrema | 0 | 0 | 0.41 | at most 0.5 |

Two planted faults test the benches in `signoff run`. `miller_quarter` sizes both Miller capacitors at a quarter, and the phase margin falls to between -6.7 deg (ff_cold) and 4.6 deg at the three corners. `no_startup` leaves MS1 out of the netlist. The block then stays dead at ss_hot moved to 1.14 V and -40 C after the 100 us ramp, with 406 mV of error, and `powerup_cold` fails. These figures come from the fault runs of `signoff run` in CI at 56bdc1f.

## The schematic

`xschem/amp_classab.sch` draws the amplifier with the kit's `sg13_lv_nmos`, `sg13_lv_pmos`, `cap_cmim` and `rppd` symbols and the instance names of the netlist. The bias cell is on the left, the input pair and folded cascode in the middle, and the class-AB control and output stage on the right. Every size is a parameter (`w_M1`, `l_M1`, `ng_M1` and `m_M1` for the transistors, `w_CM1`, `l_CM1` and `m_CM1` for the capacitor arrays, and `w_RB` and `l_RB` for one segment of RB) that `make netlist` writes from the sizing into `build/netlist/amp_classab.param.spice`. A device's unit count is its `m`, which the kit's devices pass on to the model. RB is drawn as the rppd symbols `RB_1` to `RB_4` in series, so a change of its segment count in the sizing must be drawn as well, and `make match` names the segments that differ. The schematic places no `m=` on a subcircuit of the project's own. `xschem/amp_classab.sym` is the block's symbol, with the pins above.

`xschem/amp_classab_tb.sch` places the block as a unit-gain follower with the specification's load (5 pF, and 10 kOhm to 0.6 V) at tt and runs an operating point and an AC sweep. To simulate it by hand, run `make netlist`, then open it from the `xschem` folder with the kit's xschemrc:

```sh
cd xschem
mkdir -p simulations
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit simulations/
PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$PWD xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc amp_classab_tb.sch
```

`make schematic` netlists both schematics with `xschem -n -s -q -x` and the kit's xschemrc, in a HOME of its own under `build/xschem/`, into `build/netlist/amp_classab.xschem.spice` and `build/netlist/amp_classab_tb.xschem.spice`. It stops with an error when xschem or the kit's xschemrc is missing, or when xschem leaves a netlist empty, cut off or with a symbol it could not find.

`make match` compares the schematic's netlist with the one rendered from the sizing, device by device. It checks each device's model, the net on every terminal, W, L, ng, the unit count and the capacitor and resistor sizes. Pins are matched by name, and internal nets whose names differ are matched through the devices that they connect. The numbered instances of an rppd (`XRB_1` to `XRB_4`) are segments in series, so each is compared as a device of its own, while the numbered units of a transistor or capacitor are gathered into one device. Every device that differs is named with what differs, and the command exits with 1, or with 2 when a netlist or the parameter file can't be read.

## The differential pair

`moopa/layout/diffpair.py` draws M1 and M2 with the sizes of the sizing file, and places the kit's `nmos` PCells (SG13_dev) as units, or its `pmos` PCells for a PMOS pair, each with its own gate bar and contacts on the poly outside Activ. The gates of both sides are strapped on Metal2 on one side of a row, and the sources and drains on Metal2 on the other. In `diffpair_cross` the lower row is drawn mirrored, so that the source strap is shared in the channel between the rows, and the gate and drain straps of the two rows are joined on Metal3. Every dummy has its gate, source and drain tied to the ring on Metal1, so LVS drops it as a shorted device. An NMOS pair is enclosed in the substrate ring tied to `vss`, and a PMOS pair in an NWell ring tied to `vdd`, which is the body of its devices.

| Port | Metal | Net |
| --- | --- | --- |
| `ga` | Metal2 | gate of side A (M1) |
| `gb` | Metal2 | gate of side B (M2) |
| `da` | Metal2 | drain of side A |
| `db` | Metal2 | drain of side B |
| `s` | Metal2 | common source |
| `vss` or `vdd` | Metal1 | guard ring and dummies, the body of the devices |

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

## The resistors

`moopa/layout/resistor.py` draws a resistor as equal straight segments of the kit's `rppd` PCell, side by side in one row and joined in series on metal. In the sizes file each resistor gives the width `w` and length `l` of one segment and the count of segments (`segments`). A matched pair of equal counts is interleaved as A B B A A B B A and so on, so that both centroids lie at the middle of the row, and a resistor drawn alone takes consecutive segments. A pair may also have a ratio, such as 2 against 4 segments for a gain of 2, and is then drawn as a palindrome row (B A B B A B), so both centroids again lie at the middle. In such a row at most one of the two counts may be odd, and that resistor takes the middle segment. Both resistors of a pair must share the segment size, and equal counts must be even. A width under Rppd.a, a length under the PCell's Lmin (0.5 um each) or a size off the 10 nm grid stops the generator with the resistor's name and the rule.

The segments are placed at one pitch, dummies included, at the least poly space (Gat.b), where the pSD, SalBlock and EXTBlock of neighbours merge. Each end of the row holds a dummy segment with both heads tied to the ring on Metal1, so LVS drops it as a shorted device. The body of every segment is the substrate, which the ring ties to vss. The rows, straps and ring are drawn by the same code as those of the pair and the mirror.

Every head rises on Metal1 to a Via1 on a Metal2 track. Each resistor has a track of its own above the row and one below, and its segments are joined in the order of the row, alternately over the top and the bottom heads. In a pair, RIN takes the inner track above and RFB the inner track below. Both ports of a resistor run along its track past the dummies, and the pins of every resistor lie at the same places at the two ends of the row. A resistor of an odd count leaves its last segment over the top head, so its second port runs along its track above the row. Both paths of a pair of equal counts therefore hold the same length of Metal2 and of Metal1 risers, and one Via1 for each head. They differ only in where the length lies, because RIN's joins over the top span three pitches and those under the bottom one, and RFB's the other way round.

| Port | Metal | Net |
| --- | --- | --- |
| `a1`, `a2` | Metal2 | ends of the first resistor (RIN in `rppd_pair`, RB in `rb`) |
| `b1`, `b2` | Metal2 | ends of RFB, in `rppd_pair` only |
| `vss` | Metal1 | substrate ring, dummies and the bodies of the segments |

## Shared drawing

Every primitive places and labels its units through the same code (`moopa/layout/rows.py`). The pair and the mirror share the drawing of rows, gate bars and straps, and the resistor rows share the placing of a row with its end dummies and the Metal2 straps. Guard rings and the via stacks that tie to them are drawn by `moopa/layout/guard_ring.py`.

Every KLayout run that loads the kit's PCells is started through `python -m moopa.layout.run --folder FOLDER SCRIPT [name=value ...]` or the `run` function of the same module. It sets `KLAYOUT_PATH` to the kit's KLayout folder, puts the bytecode under the run folder and gives the run a new temporary folder inside it, which is removed afterwards. The kit's PCell library writes preprocessed modules under fixed names into the temporary folder and deletes them after loading, so runs that share one temporary folder can lose the library. `make layout` uses `build/layout/` as its run folder. Layouts are written without GDS time stamps, so the same sources give the same bytes.

## The channel router

Primitives placed in rows are joined through the channels between the rows by `moopa/layout/router.py`. Trunks run on Metal2 tracks along the channel and branches on Metal3 columns across it, both on one fixed grid. The plan's pitch is 0.48 um, but two Via2 pads that meet end to end need the via (0.19 um), two endcaps (0.05 um each) and the Metal2 space (0.21 um) between their centres, so the pitch is taken from these rules by name and comes to 0.50 um. Wires are 0.20 um wide.

Trunks are assigned to tracks by the left-edge method with vertical constraints: where a column holds a pin on the top edge and one on the bottom edge, the top pin's trunk must lie above the other. Where the constraints form a cycle, one net of the cycle is split into the part with its top pins and the part with its bottom pins, joined by a dogleg in the free column that adds the least trunk. The used tracks are centred in the channel, so that trunks keep away from the rows' straps where there is room. A net whose two pins face each other in one column is drawn as a straight branch and takes no track.

Matched nets are given as pairs with an axis of mirror symmetry. Their pins must be mirror images about that axis, and each pair is placed on one track as mirror images, doglegs included. After routing, the Metal2 and Metal3 lengths and the via counts of the two nets must agree within 1 nm, or the router stops and names the longer net. A channel whose density is larger than its track count, or whose constraints need more tracks than it holds, stops with a message that names the channel, its density and its track count.

The router refuses a channel that it can't route as drawn, with a message that names the net and the pin. That covers a column that is not a whole number or lies outside the channel, a pin height or a channel position that is not a finite number, a top pin whose strap lies below the channel's top edge (or a bottom pin above its bottom edge), one pin given twice, and a net name that holds `'`, `"` or `/`, which the router keeps for the names of split nets and matched groups.

The router prints every net's Metal2 and Metal3 length, via count, resistance and capacitance, and for each matched pair their difference in percent. The figures come from the wire model of the next section, every trunk and branch taken as a lone wire over the substrate with 9 ohm for each Via2. `make bench-router` routes synthetic channels of 10, 100 and 1,000 nets (seed 1, two or three pins a net within 12 columns of a random centre). A run at commit 0a3f63c gave:

| Nets | Columns | Density | Tracks used | Doglegs | Time per net (us) |
| ---: | ---: | ---: | ---: | ---: | ---: |
| 10 | 44 | 4 | 4 | 0 | 51 |
| 100 | 224 | 10 | 13 | 1 | 42 |
| 1000 | 2024 | 12 | 16 | 8 | 90 |

The time per net grows slowly with the channel's size. The tracks used exceed the density where chains of vertical constraints are longer than the density.

## Wire R and C

`python -m moopa.wire_rc LAYER LENGTH_UM WIDTH_UM` prints the resistance (`r_ohm`) and the capacitance to the substrate (`c_ff`) of a lone straight wire on one conductor of the kit's typical layer table, followed by the plate and fringe parts of that capacitance (`plate_ff`, `fringe_ff`). Give `--itf PATH` to read another table in the same form. Code that needs the figures imports `moopa.wire_rc`, which uses only the Python standard library, so it also loads inside KLayout.

The resistance is the sheet resistance times the squares of the wire. The capacitance is the parallel plate of the wire's width over its height above the substrate plus the fringe of Sakurai and Tamaru for both edges, in the series permittivity of the dielectrics below the wire. A conductor's height is the sum of the dielectrics listed below it in the table, so Metal2 lies at 2.40 um. The figures leave out coupling to neighbouring wires and to the layers between the wire and the substrate, the ends of the wire, bends and the temperature coefficient of the resistance. For 100 um by 0.2 um of Metal2 the model gives 44 ohm and 8.18 fF, about 11 % above the 7.34 fF of the kit's Magic extraction coefficients for Metal2 over the substrate.

The command exits with 1 and prints `error:` for an unknown layer, a diffusion (Activ), a length or width under the layer's minimum width and a table that can't be read, such as a missing file, a path that is not a file, an unknown line or field, a missing or non-positive number, or a via to a conductor that the table does not hold. In Python, a length or width given as text or as a bool is refused too, and `via_between` finds the via between two conductors given in either order.

## The routed cell

`input_fold` joins the input pair to the folded sources through one routed channel. The cross-coupled pair M1, M2 is placed in the bottom row with the drawing of `diffpair_cross`, and the folded sources M4, M5 in the top row with the drawing of `mirror_pmos`. Each primitive is a child cell without port labels, and the top cell labels the ports. The router (`moopa/layout/router.py`) takes f1 and f2 from the drain straps of the pair through the channel between the rows to the drain straps of the sources, and on Metal2 out to the cell's edges. The two nets are drawn as mirror images about the axis of the rows, with the same Metal2 and Metal3 lengths and via counts.

| Port | Metal | Net | Strap |
| --- | --- | --- | --- |
| `inp` | Metal3 | gate of M2 | `gb` of the pair |
| `inn` | Metal3 | gate of M1 | `ga` of the pair |
| `tail` | Metal3 | sources of M1 and M2 | `s` of the pair |
| `vbp` | Metal3 | gates of M4 and M5 | `g` of the sources |
| `f1` | Metal2, left edge | drains of M1 and M4 | `da` of the pair and `da` of the sources |
| `f2` | Metal2, right edge | drains of M2 and M5 | `db` of the pair and `db` of the sources |
| `vdd` | Metal1 | NWell ring of the sources and the sources of M4 and M5 | `s` of the sources, tied to the ring |
| `vss` | Metal1 | substrate ring of the pair | none |

`make layout` writes `build/gds/input_fold.route.json` beside the GDS. It holds the channel's density, its tracks and doglegs and, for each routed net, the Metal2 and Metal3 length, the via count, R and C. The router's C is the lone-wire model of the section Wire R and C, summed over the route's own wires (the Metal3 branches from the strap vias through the channel and the Metal2 trunks out to the edges).

`make routed` extracts `input_fold`, `diffpair_cross` and `mirror_pmos` with `signoff extract` and compares the router's C with the extraction through `python -m moopa.routed`. The tool prints every figure as a `name = value` line and writes `doc/input_fold.md`, whose first lines give the command, the commit and whether the working tree was clean. Every piece of a net that Magic writes as `NET__...` counts as `NET`. The strap of each routed net in each test cell is listed under `parts` in `ROUTED` of `moopa/cells.py`. The route's shares by extraction of two matched nets must differ by at most 1 % of their mean (`MATCHED_LIMIT_PERCENT` in `moopa/routed.py`), or the tool exits with 1 and writes no report. A refusal gives the percentage to six decimals, so that a pair just past the limit does not read as 1.0000 %.

| Figure | Calculation |
| --- | --- |
| Extracted total | Every Cw between the net and any other net of `input_fold`, ground included |
| Test cell share | The same sum for the net's strap in the test cell, extracted on its own |
| Route by extraction | The extracted total less the shares of both test cells |
| Router | `c_ff` of the net in the route file |
| Router / route | The router's C over the route's share by extraction |
| Difference | f1 - f2 of the extracted totals, of the route's shares and of the router's C, in fF and in percent of their mean, with the larger named |
| Coupling | The Cw between f1 and f2 in `input_fold`, and the route's share of it after the test cells' coupling between `da` and `db` |

The router's figure covers a lone wire over the substrate, so it leaves out the coupling to neighbouring wires, which extraction includes. The extracted total also holds the straps and devices inside the primitives, and these are taken out by the test cells' shares. That step assumes that every strap keeps the capacitance it has in its own test cell, which holds only as far as its neighbours are the same in both cells. A difference is printed to 0.001 fF and to 0.0001 %, and one that rounds to zero in both names neither side.

In the run of `make routed` at 56f3b41, which `doc/input_fold.md` records, the router gives f1 and f2 10.716 fF each, and extraction gives the route 15.095 fF of f1 and 15.202 fF of f2, so the router's figure is 0.710 and 0.705 of the route's share. The route's shares differ by 0.107 fF (0.71 %), which is inside the limit. The extracted totals are 82.308 fF for f1 and 104.530 fF for f2, so f2 is larger by 22.223 fF (23.79 % of their mean). Nearly all of that comes from `mirror_pmos`, where `db` holds 75.161 fF against 53.045 fF on `da`, because `db` couples 32.0 fF to the source strap `s` and `da` only 3.7 fF. The pair's straps hold 14.168 fF and 14.167 fF. f1 and f2 couple 36.826 fF to each other, of which the route holds 1.553 fF and the test cells the rest.

| Figure | f1 (fF) | f2 (fF) |
| --- | ---: | ---: |
| Extracted total | 82.308 | 104.530 |
| `diffpair_cross` share | 14.168 | 14.167 |
| `mirror_pmos` share | 53.045 | 75.161 |
| Route by extraction | 15.095 | 15.202 |
| Router | 10.716 | 10.716 |

The tool exits with 1 and prints the reason in each of these cases:

- The route file is missing or is not JSON, lacks a field or holds an unknown key, holds a number that is not finite, negative or not a number, gives a count (density, tracks, doglegs or vias) that is not whole, gives a net a C under 0.001 fF (no wire drawn), names a matched net that has no figures, matches a net with itself or matches one net twice, or is of a cell that the project does not route.
- A netlist is missing or holds a line that the tool can't read, such as an instance other than sg13_lv_nmos and sg13_lv_pmos, a parameter that it does not read, or a transistor without w or l.
- The routed netlist's subcircuit is not the route file's cell, or a routed net or the strap of a test cell is not a port of its netlist or has no wiring capacitance.
- A `--part` is not a test cell of the routed cell or is given twice, a test cell of the mapping has no `--part`, or the mapping of a test cell does not give exactly one strap for each routed net.
- The test cells' shares of a net add up to its extracted total or more, so the route's share is not positive.
- The route's shares of two matched nets differ by more than the limit. The message names both nets, both shares in fF and the larger, after every figure has been printed.
- The report path names an input or the template, or an existing file that does not begin with ``Generated by `python -m moopa.routed``. Nothing is written.

## The layout check

`make check` runs `python -m moopa.check` on every GDS in `build/gds/` and judges what DRC and LVS don't: the guard ring, the dummies, the placing of the units, the cuts on their terminals and the centroids of each matched primitive. It finds a primitive's units from their bodies and from the labels that the generators write on the Exchange0 text layer (the device name, or `dummy`, at the centre of each unit's body). A unit's body is its Activ with gates for MOS devices, the MIM shape of one cmim for capacitors and the PolyRes shape of one rppd for resistors. A cell holds units of one kind. The check prints one line for each cell and check, and exits with 1 when a check fails, or with 2 when a GDS is missing, can't be read or holds no labels. A missing, open or cut guard ring is a failed check.

| Check | Fails when |
| --- | --- |
| `labels` | A label is not a device name or lies on no unit, a unit has no label, or the cell holds units of more than one kind |
| `ring` | No single closed diffusion loop holds every unit, the implant or well does not suit the devices, Metal1 leaves part of the ring's diffusion bare, or contacts along the ring are more than 1 um apart |
| `dummies` | A row of MOS units or resistor segments does not end in a dummy at both sides, a resistor primitive is more than one row, or a capacitor array is not a full grid with dummies on all its outer places |
| `lines` | A unit, dummies included, lies more than 5 nm off one of its lines, or a line holds fewer than 3 units |
| `cuts` | A unit that is not a dummy has fewer or more cuts on one of its terminals than the units it must match, or none |
| `centroids` | The area-weighted centroids of the devices differ by more than 5 nm in x or in y |

NMOS units and every capacitor array and resistor row need a substrate ring, with pSD over the ring and no NWell on it. PMOS units need an NWell ring, with NWell over the ring and everything inside it and no pSD on the ring. MOS units are told apart by the pSD over them. Capacitors and resistors always take the substrate ring, because rppd bodies lie under pSD themselves.

A capacitor array must be a rectangular grid of equal units, at one pitch in x and one in y within 5 nm, and every unit must lie within half the space between units of its place. Each place holds one unit, and the outer places hold only dummies, so every active unit has all eight neighbours. A failure names each place that is empty, doubly filled or holds an active unit, counted from column 1 and row 1 at the lower left.

Every unit must lie within one grid step (5 nm) of its lines. In a capacitor array these are the lines of its column and of its row, each at the median centre of their units. In a row of MOS units or resistor segments the units stand one gap apart, so the place of each follows from the row's median gap and the widths of the units to its left, and across the row MOS units share their centre line and resistor segments their lower edge, again at the median. A failure names the unit by device and place and says in which direction it lies off. Columns and rows of an array are counted from 1 at the lower left, and in a row of MOS units or resistor segments the rows are counted from the top and the places from the left, dummies included. Note that a row of three units has only two gaps, so an end unit that moves shifts the place of the middle unit by half as much, and such a row is held only from just over 10 nm.

The cuts check counts the cuts on each terminal of every unit that is not a dummy. A capacitor unit's top plate holds the TopVia2s and the Vmims over its MIM. Its bottom plate is part of the one Metal5 sheet of the array, whose Via4s lie between the middle rows and belong to no unit, so they are not counted. A MOS unit counts the Cont in its Activ (source and drain) and on its gate poly, and a resistor segment the Cont on each of its GatPoly heads. Both count the Via1s on the Metal1 that holds those contacts, which are the Via1s of their risers. Dummies are left out, because they are tied to the ring and carry no signal.

A unit is compared with every unit of its own device and of each device whose units have the same body size. The two sides of a pair and the devices of a mirror may be drawn at different widths, and then hold different numbers of contacts, so they are compared each on its own. For each terminal the count that most units of a group share is the reference (the greater one on a tie). Every unit off it fails, and the message gives its place, the layer, the terminal and whether it holds fewer or more. A unit with an extra cut is therefore named itself, except in a group of two, where the other unit is named as the one with fewer. A terminal without a cut on any unit of its group fails as well.

Centroids are weighted by gate area for MOS devices, MIM area for capacitors and PolyRes area for resistors. A resistor primitive may hold a single resistor of segments (RB, for example), whose centroid is then held to that of its dummies.

The planted fault `no_substrate_ring` (`tests/faults/no_substrate_ring.patch`) draws the input pair without its ring. `signoff` applies it to a copy of the project, runs `make layout` and expects `python -m moopa.check build/gds/*.gds` to exit with 1 and name the missing ring. The fault runs the check directly rather than through `make check`, because make turns every failed command into its own exit code 2, which would hide whether the check failed or could not read a file.

## The extracted passives

`make passives` extracts the test cells `cmim_array`, `rppd_pair` and `rb` with `signoff extract` and reports their matched capacitors and resistors with `python -m moopa.extracted`. The tool reads the flat netlists in `build/extracted/`, prints the figures of each cell and writes `doc/passives.md`, whose first lines give the command, the commit and whether the working tree was clean.

The tool finds the devices from the netlist itself and takes only the ports of the test cells from the project. Every piece of a net that Magic writes as `NET__...` counts as `NET`, and dummies, whose terminals share one net, are left out. A capacitor is the set of cap_cmim units between one pair of ports, named by its top and bottom plate, so `C(top_a, bottom)` is CM1 and `C(top_b, bottom)` is CM2. A resistor is the set of rppd segments that joins two ports, named from its first port to its second, so `R(a1, a2)` is RIN and `R(b1, b2)` is RFB in `rppd_pair`, and `R(a1, a2)` is RB in `rb`.

| Figure | Calculation |
| --- | --- |
| Wiring capacitance | Every Cw between a port and another net, summed over the pieces |
| Capacitor total | Its units from the kit's typ model, plus the wiring capacitance between its two plates |
| Resistor total | Nodal analysis from its first port to its second through the extracted wires, with every segment from the kit's typ model at 27 C |
| rppd share | The same with every wire shorted |
| Difference | Between every two capacitors or resistors of a cell, in fF or ohm and in percent of their mean, with the larger named |

Magic's extraction with resistance writes `postsim=1` on each rppd. The kit's model then leaves out the part of each end that the extracted wiring already holds, and the tool does the same. The nodal analysis eliminates the inner nodes one at a time by the star-mesh transform rather than solving the nodal matrix, because a wire many decades below the segments (1e-11 ohm, for example) makes the matrix so ill-conditioned that its solution can come out negative. A difference is printed to 0.001 fF or ohm and to 0.0001 %, and one that rounds to zero in both names neither side.

The ports of a test cell must be exactly those of its kind, in order.

| Cell | Ports |
| --- | --- |
| `cmim_array` | `top_a top_b bottom vss` |
| `rppd_pair` | `a1 a2 b1 b2 vss` |
| `rb` | `a1 a2 vss` |

A cell that the project does not draw, such as a scratch cell, is read as well, and the output notes that its ports are not checked.

The report may be written only to a new file or over an earlier report, whose first line begins with ``Generated by `python -m moopa.extracted``. Every path is resolved first, so a relative spelling, a symbolic link or a hard link to an input counts as that input. The tool exits with 1 and prints the reason, with the file and line where there is one, in each of these cases:

- A netlist is missing or holds a line that the tool can't read.
- A netlist holds no wiring capacitance (Cw) and no wire (Rw), as a schematic netlist does, so it is not an extracted netlist.
- The ports of a test cell are not those in the table above. The missing and extra ports are named.
- A capacitor's plate is on a net that is not a port, a resistor's segments do not join exactly two ports, or a cell holds neither.
- A resistor's total or rppd share is not finite, its rppd share is not positive, or its total is under its rppd share. The resistor is named.
- The report path names a netlist, the template or a model file of the kit, or an existing file that is not an earlier report. Nothing is written. Note that `make passives` runs `signoff extract` before the tool, so the extraction is written even when the report is refused.

`PASSIVES_CONFIG`, `PASSIVES_CELLS` and `PASSIVES_REPORT` set the configuration, the cells and the report. To try the target on scratch cells, list them in a configuration under `build/` and write the report there too:

```sh
make passives PASSIVES_CONFIG=build/proto.toml PASSIVES_CELLS="proto_cap proto_res" PASSIVES_REPORT=build/passives.md
```

## Make targets

| Target | Action |
| --- | --- |
| `setup` | Installs missing Debian packages (as root), creates `.venv` and installs the package into it |
| `sizing` | Sweeps or reuses the gm/ID tables in `build/gmid/`, writes `build/sizing/amp_classab.json` and prints every budget, and fails only when it can't size |
| `budgets` | Judges the budgets in `build/sizing/amp_classab.json` without sizing again (it runs `sizing` only when that file is missing), and fails naming each missed budget |
| `layout` | Runs `sizing`, then draws the test cells into `build/gds/` in KLayout, with `build/layout/` as its run folder; with `SIZES=FILE` it draws from that file and skips the sizing |
| `generated` | Draws the generated set from `tests/cases/generated.json` into `build/generated/` with `python -m moopa.generate` |
| `netlist` | Runs `sizing` (or reads `SIZES=FILE`), then writes `build/netlist/amp_classab.spice`, its parameter file for the schematic and the test cells' netlists |
| `schematic` | Netlists `xschem/amp_classab.sch` and its testbench with the kit's xschemrc |
| `match` | Runs `netlist` and `schematic`, then compares the two netlists of the amplifier device by device |
| `bench-generated` | Runs `generated`, extracts the generated set with `signoff extract`, simulates it on both netlists and writes `doc/generated.md` |
| `bench-router` | Routes synthetic channels of 10, 100 and 1,000 nets and prints their tracks against their density and the time per net |
| `check` | Runs `layout` and `generated`, then checks the guard rings, dummies, unit lines, cuts and centroids of every GDS in `build/gds/` and `build/generated/` |
| `study` | Runs `netlist`, then simulates the amplifier's schematic with the decks of `benches/` and writes `doc/sizing.rst` |
| `step` | Runs `netlist`, then steps the loaded follower by 10 mV at each corner with `benches/step.spice`, prints the overshoot and settling time, and fails on ringing that does not at least halve |
| `passives` | Runs `layout` and `netlist`, extracts `cmim_array`, `rppd_pair` and `rb` with `signoff extract` and writes `doc/passives.md` |
| `routed` | Runs `layout` and `netlist`, extracts `input_fold`, `diffpair_cross` and `mirror_pmos` with `signoff extract` and writes `doc/input_fold.md` |
| `signoff` | Runs `setup`, `layout`, `netlist`, `generated` and `budgets`, then `signoff run signoff/amp_classab.toml` |
| `test` | Runs `sizing` and `netlist`, whose files some tests read, then pytest with one worker for each core that the process may use |
| `clean` | Removes `build/` and `.venv` |

Each target runs the targets whose output it reads, so every target in the table works by itself on a fresh clone. `tests/test_make.py` runs `make -n` on each of them in a copy of the repository without `build/` and `.venv`, and looks for the planned steps.

`make test` runs pytest-xdist with one worker for each core that the process may use (`os.sched_getaffinity`), so a run pinned to two cores uses two workers. Every test writes into its own temporary folder, and the tests that read the gm/ID tables in `build/gmid/` take a lock on that folder while they build or reuse them. To run some tests in one process, call pytest directly (for example `.venv/bin/python -m pytest tests/test_make.py`).

The report targets (`passives`, `routed` and `bench-generated`) check the path of their report (`PASSIVES_REPORT`, `ROUTED_REPORT`, `GENERATED_REPORT`) before any other step, and stop with `error:` naming the variable where the path lies under a file, is a folder, can't be written or holds a file that the report's tool did not write. A path with spaces is passed on as one argument.

To create the virtual environment from a particular interpreter, set it on the command line (for example `make setup BASE_PYTHON=python3.12`).
