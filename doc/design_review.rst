Design review
=============

This table keeps the failing cases that the design review of the MOOPA plan
found in the plan (MOOPA architecture). Each row gives the case in brief, its
severity, how the plan was changed and the test or run that must show the
change holds. A row stays open until that test or run exists and passes in CI.
When you add the test or run that a row names, change its status in the same
landing.

The status column shows the project with the sizing script, the amplifier's
netlist and schematic, the test cells of the pair, the mirrors, the Miller
capacitor array and the rppd resistors passing DRC, LVS and extraction in
``signoff run``, the own layout check and the planted fault
``no_substrate_ring``. The ``loop``, ``supply`` and ``powerup`` benches run
on the amplifier's schematic at the three corners in ``signoff run``, where
they meet their rows and catch the planted faults ``miller_quarter`` and
``no_startup``, and ``make step`` judges the step of the loaded follower.
The whole amplifier is not laid out and ``make crossings`` is not written
yet, so these rows stay on the pending list as met on the schematic. The
``offset`` and ``fft`` benches don't exist yet.

Cases of the design review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 28 26 10

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - DR1
     - high
     - The doublet of the mirror M10, M11 and the gate capacitance of MOP
       cost so much phase that plain Miller compensation meets neither the
       phase-margin row nor the unity-gain row, so ``miller_quarter`` could
       never be caught.
     - Cascoded Miller compensation. Mirror pole at 4 times the unity-gain
       frequency or more at ``ff_cold``. The sizing script counts the
       gate-node capacitance and the doublet, and the schematic must show
       60 deg at tt before layout.
     - ``loop`` bench at three corners (``spec:phase_margin``), the sizing
       budget report, the schematic gate before layout.
       Now the sizing script takes the phase margin from a small-signal
       model with the gate capacitances and the mirror node, holds the
       mirror pole to four times the UGF at ff_cold, and the schematic
       reaches 60 deg at tt (Sizing of amp_classab, Schematic figures).
     - partly covered
   * - DR2
     - high
     - The PMOS loop of the class-AB control asks for about 80 uA and the
       NMOS loop for about 40 uA, so MAP and MAN split the branch unevenly and
       the output current settles near 60 uA.
     - The sizing script solves both loops together and prints the output
       current and the MAP and MAN split at every corner.
     - Sizing test with unequal loops in both orders, ``supply`` bench,
       operating-point report.
       Now ``tests/test_sizing.py`` solves unequal loops in both orders,
       and the script prints the MAP and MAN split at every corner and
       crossing.
     - partly covered
   * - DR3
     - high
     - M5 and M7 only have VSG of MOP as headroom, and M9 and M11 only VGS of
       MON. At ff, 125 C and 1.14 V, VGS of MON is about 0.30 V, so M11 leaves
       saturation, the cascode gain is lost and a systematic offset appears.
     - VDSAT of 0.12 V or less on M5, M7, M9 and M11, with the budgets taken
       at ff, 125 C and 1.14 V. The NMOS cascode M8, M9 is always kept, and
       room is gained from the current density of MON (SR4).
     - Sizing margins at every corner and crossing, ``offset`` row, the fast
       and hot crossing.
       Now the script budgets both paths at every corner and crossing,
       and the schematic study finds every device in saturation at the
       three corners.
     - partly covered
   * - DR4
     - medium
     - At 20 um2 a side the pair alone gives 1.23 mV sigma and the total is
       1.31 to 1.39 mV. A mirror made fast for DR1 at the same area makes it
       worse.
     - 40 um2 a side for the pair (0.87 mV). The sizing script computes sigma
       from the kit's mismatch coefficients while it solves the mirror's
       area, pole and VDSAT.
     - Sizing sigma against the 40-sample ``offset`` row and the 500-sample
       ``make mc`` run.
       Now the script computes sigma from the kit's mismatch
       coefficients, and the study holds 200 mismatch samples at tt to it
       within a factor of 1.5.
     - partly covered
   * - DR5
     - medium
     - The bias current rises with temperature over RB by 1.44 to 1.8 at
       125 C with bcs rppd, which takes 165 uA at tt to 238 to 299 uA. None
       of the three gating corners shows it.
     - At most 155 uA at tt with every branch counted. The hot crossing with
       fast passives is run and made a corner if it misses.
     - ``supply`` bench at the passives-against-transistors crossing.
       Now the script budgets Iq at tt and at every point at 125 C, and
       the study measures Iq at tt.
     - partly covered
   * - DR6
     - medium
     - At ss, -40 C and 1.14 V with bcs passives the PMOS stack takes 1.12 V
       with body effect and leaves 16 mV to a sink that needs about 80 mV.
       The plan never ran this crossing.
     - The crossing is added. The stack runs in weak inversion, with MDP2
       and MAP each in an NWell tied to its own source.
     - That crossing run and the sizing script's stack margin.
       Now the script budgets the stack margins at every corner and
       crossing, the slow and cold crossing with fast passives included.
     - partly covered
   * - DR7
     - medium
     - ``diffpair_cross`` had no dummies, so the own layout check failed on a
       clean build and ``no_substrate_ring`` could not be shown caught.
     - A dummy at both ends of each row (drawn).
     - Layout check tests on ``diffpair_cross`` with and without its
       dummies.
       Now ``tests/test_check.py::test_clean_cell_passes`` passes the
       clean ``diffpair_cross``, and
       ``tests/test_check.py::test_missing_end_dummy_fails`` fails it with
       either end dummy of its top row removed.
     - covered
   * - DR8
     - medium
     - A generator that draws both sides from one unit width keeps the old W
       in the GDS while the netlist has the cut one, so ``input_w_cut`` fails
       LVS and never reaches the offset row. A fault entry without a
       ``build`` leaves the copy's views unchanged.
     - One unit width per side from the sizing JSON (drawn), and in the same
       way one unit size per capacitor and one segment size per resistor,
       each read from its own entry. A matched pair whose sides differ is
       refused by name. A ``build`` on every fault entry.
     - ``tests/test_diffpair.py::test_unequal_widths_reach_gds_and_netlist``,
       the refusals of unequal capacitors and resistors in
       ``tests/test_caps.py`` and ``tests/test_resistors.py``, the
       ``input_w_cut`` fault in ``signoff run``
     - partly covered
   * - DR9
     - medium
     - A cell listed before it is drawn fails DRC and LVS with no pending row
       allowed to cover it, and an ``amp_classab:faults`` row without a
       planted fault fails the run.
     - A cell is listed in the landing that draws it. ``amp_classab`` keeps
       ``layout = ""`` until it is laid out. Unplanted faults stand under
       ``moopa:fault`` and stretch rows under ``moopa:stretch``.
     - ``.ci/run`` of the first landing, which must end in SIGNOFF OPEN and
       not in FAIL
     - covered
   * - DR10
     - low
     - ngspice's Fourier analysis at f1 or f2 lists only their harmonics over
       the last period, so IMD3 has no Fourier figure at 2 f2 - f1.
     - Fundamental 1/Tsim, ``fourgridsize`` equal to NFFT, ``nfreqs``
       reaching bin 160.
     - Unit test of the Fourier reader on a synthetic two-tone record, the
       three-way agreement test
     - open
   * - DR11
     - low
     - With ``reltol`` at 1e-5 the numerical floor is near -92 dBc, which
       moves the three-way agreement by about 1 dB for a spur near -75 dBc.
     - ``reltol`` at 1e-6, and one run with a linear circuit whose largest
       spur lies below -100 dBc.
     - The floor run of the FFT bench
     - open

DR8 is partly covered, because the width test exists while the
``input_w_cut`` fault is not planted yet.

Cases of the second review
--------------------------

A second review of the plan found five more cases from the plan alone. Each
was checked against the plan, by reading it, by a hand calculation or with one
short ngspice run, and each holds. None of the parts involved is built yet, so
each row gives the rule that the part must meet, and the pending list carries
it in the reason of the row that the part will close. Severity follows the
scale of the table above.

.. list-table::
   :header-rows: 1
   :widths: 6 7 26 26 23 12 10

   * - Case
     - Severity
     - Failing case
     - Hand check
     - Fix
     - Covered by
     - Status
   * - SR1
     - high
     - The cascoded Miller loops (CM1 through M7, CM2 through M9) leave a
       lightly damped pole pair. At its resonance the loop phase is near
       -180 deg and the loop gain is about gm1/(gm7 + gm9), so the gain
       margin is small or negative while the phase margin at the first
       crossing reads about 70 deg. The ``fft`` and ``imd`` benches run at a
       gain of -1, which halves the loop gain and hides the peak.
     - From First-cut sizing, gm1 is 22 /V times 10 uA (220 uS) and gm7 and
       gm9 are each 20 /V times 5 uA (100 uS), so the ratio is 1.1 and the
       gain margin -0.8 dB. With gmb at about a fifth of gm on both cascodes
       the ratio is 0.92 and the margin only +0.8 dB.
     - gm7 + gm9 at least 2 gm1 at every corner in the sizing script. The
       ``loop`` bench reports the gain margin and fails below 6 dB at every
       corner and crossing. A small-step transient of the loaded unity-gain
       follower must settle without sustained ringing.
     - Sizing check, gain margin of the ``loop`` bench, step bench.
       Now the script budgets gm7 + gm9 over gm1 and the gain margin of
       its loop model at every corner and crossing. ``spec:gain_margin``
       in ``signoff run`` reads 8.16 to 11.69 dB on the schematic at the
       three corners, the least over every -180 deg crossing, and
       ``make step`` settles the loaded follower at each corner. The
       extracted block and the crossings are still missing.
     - partly covered
   * - SR2
     - high
     - The beta-multiplier bias cell can also rest at zero current, and the
       block has no enable or bias pin. Every bench starts from a solved
       operating point with ``vdd`` already up, so a weak start-up branch
       (for example at ss, -40 C with ``vdd`` ramped from 0 to 1.14 V) would
       pass every row while the amplifier stays off.
     - The Benches section lists nine benches, all fed from ``{vdd}`` at the
       corner's supply, and only ``fft`` and ``imd`` run a transient, which
       starts from the operating point and skips 8 us of signal start-up. No
       bench ramps the supply.
     - A transient bench ramps ``vdd`` from 0 V with every node discharged,
       fast and slow, at every corner and crossing. The bias current and the
       follower output must settle to their operating-point values.
     - Power-up bench.
       Now ``spec:powerup`` and ``spec:powerup_cold`` in ``signoff run``
       ramp ``vdd`` in 1 us and 100 us with every node discharged on the
       schematic at the three corners, and the fault ``no_startup`` fails
       ``spec:powerup_cold`` (TR2). The extracted block and the crossings
       are still missing.
     - partly covered
   * - SR3
     - high
     - The crossings are run only with the shortest bench of the block, a DC
       operating point that reports the quiescent current. A crossing chosen
       to stress phase margin or unity-gain frequency can then miss its row
       while nothing is seen to fail.
     - The Specification section runs each crossing "with the shortest bench
       of each block", and the Flow section gives ``make crossings`` as "the
       shortest bench at every crossing". Of the benches that the plan lists,
       only ``loop`` reports phase margin and unity-gain frequency.
     - ``make crossings`` runs the ``loop``, ``offset`` and ``supply``
       benches on the extracted amplifier at every crossing and compares each
       figure with the limit of its row. A miss is mended and made a corner,
       or listed as pending.
     - ``make crossings``
     - not built yet
   * - SR4
     - high
     - The headroom fallback drops M8 and M9, but CM2 is tied to the source of
       M9. Moved to the gate of MON it becomes plain Miller, and moved to M7
       it leaves gm7 alone against gm1. Lengthening M10 and M11 also lowers
       the mirror pole.
     - At 125 C, 4 UT is 0.137 V. In one ngspice run at ff, 125 C (the
       mirror headroom study below), M9 reaches gm/ID 16.4 and M11 13.5 at
       5 uA, so with VDSAT taken as the larger of 2/(gm/ID) and 4 UT they
       need 0.285 V, above the 0.22 V target. VGS of MON at 80 uA is
       0.324 V at 6 uA/um, which leaves 39 mV, so the fallback would be
       taken. At 12 uA/um VGS is 0.404 V and the margin 0.119 V.
     - The fallback is removed and M8, M9 are always kept. The sizing script
       gains room by the current density of MON, with VDSAT of M9 and M11
       taken as at least 4 UT at 125 C, and re-checks the output pole, the
       DC gain and the mirror pole at the new density.
     - Sizing margins at ff, 125 C, 1.14 V, ``loop`` bench.
       Now M8 and M9 are always sized, and the script takes VDSAT of M9
       and M11 as at least 4 UT at every temperature.
     - partly covered
   * - SR5
     - medium
     - Quiescent current rises with temperature, with low RB and with supply,
       but every 125 C run of the plan is at 1.14 V and every 1.26 V run is at
       -40 C. A design that reads 245 uA at 1.14 V, 125 C and bcs needs just
       over 2 % more at 1.26 V to pass the 250 uA limit, and no run would show it.
     - The corners and crossings of the Specification section were read. No
       point combines 1.26 V with 125 C. The budget of 155 uA times 1.44,
       223 uA, scales for temperature and resistor only.
     - Crossings at 1.26 V, 125 C and bcs for ss and for ff run the
       ``supply`` bench. The sizing script holds the quiescent budget to the
       larger of the 1.14 V and 1.26 V results.
     - ``make crossings``, sizing budget report.
       Now the script budgets Iq at each corner moved to 1.26 V and 125 C
       and at the hot crossings, and ``spec:iq_hot_high`` in ``signoff
       run`` reads 167.5 to 235.0 uA on the schematic at those three
       points. The crossings at 1.26 V, 125 C and bcs wait for ``make
       crossings``.
     - partly covered

Cases of the third review
-------------------------

A held-out run on the sized schematic, with capacitances to ground added on
its internal nets, found TR1. One reviewer then worked cases at limits,
errors and mode changes with ngspice on the same schematic and found the
other five. The six cases are named TR1 to TR6 in the design review of the
MOOPA plan (Third review), and the plan was changed for each. Severity
follows the scale of the first table.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 28 29 10

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - TR1
     - high
     - At ff_cold the schematic has about 61 to 62 deg of phase margin.
       Less wiring than the primitive cells' own extraction shows on the
       folded nodes (75 fF on ``f1`` and ``f2``, 60 fF on ``gp`` and
       ``gn``, 20 to 40 fF on ``md``, ``s8`` and ``s9``, 50 to 100 fF on
       ``tail`` and ``out``) takes it to about 55 deg, and twice as much
       to 47 deg, so the extracted block would fail ``spec:phase_margin``.
     - Before the block is drawn, a floorplan estimates each net's wiring
       from the router's R and C and gives it a budget, and the rows are
       simulated with that wiring at the three corners and the crossings.
       The floorplan is changed first and the sizing second.
     - The floorplan step (the wiring budget report), then
       ``spec:phase_margin`` on the extracted block at the three corners.
     - open
   * - TR2
     - high
     - Without the start-up's MS1 the block still powers up at tt, ss_hot
       and ff_cold after both ramps, with the same error as the intact
       block. It stays off only cold with slow devices, at -405 mV of
       error and 3.4 uA at ss, 1.14 V, -40 C after the 100 us ramp.
     - The row ``powerup_cold`` runs the power-up bench at 1.14 V and
       -40 C at each corner, and the planted fault ``no_startup`` must
       fail it.
     - ``spec:powerup_cold`` and the fault ``no_startup`` in ``signoff
       run``.
       Now ``spec:powerup_cold`` reads 0.113 to 0.189 mV on the schematic,
       and ``no_startup`` leaves 406 mV of error and 3.4 uA at ss_hot moved
       to 1.14 V and -40 C after the 100 us ramp, so ``signoff run``
       catches it. The extracted block and the crossings are still
       missing.
     - partly covered
   * - TR3
     - high
     - The least phase margin of the schematic is at ff, 1.14 V, 125 C,
       bcs (57.6 to 58.3 deg), not at ff_cold (61.9 deg). With the wiring
       of TR1, ff_cold reaches 55 deg and this crossing 51.8 deg, so a
       budget taken at ff_cold fails ``make crossings``. 50 fF between
       ``f1`` and ``f2`` costs 2.3 deg at ff_cold, twice as much as 50 fF
       to ground on each.
     - The wiring budget is taken from the least margin over the corners
       and crossings, and it counts the coupling between pairs of nets.
     - The floorplan step (the wiring budget report) and ``make
       crossings``.
     - open
   * - TR4
     - medium
     - With rppd feedback, SFDR is 64.3 to 67.6 dB at the three corners
       but 61.1 dB at ss, 1.14 V, -40 C, wcs and 61.3 dB at ff, 1.14 V,
       125 C, bcs, both set by HD3 and about 1 dB above the row before
       extraction. With the wiring of TR1, ss_hot falls to 62.2 dB and
       the fast, hot crossing to 59.2 dB, under the row.
     - ``make crossings`` runs the ``fft`` bench too, the study reports
       SFDR at every crossing, and the wiring budget is held to SFDR as
       well as to the loop rows.
     - The ``fft`` bench, then ``make crossings`` with it and the wiring
       budget report in the floorplan step.
     - open
   * - TR5
     - medium
     - ``signoff`` takes a value between 1e-4 and 10^-1.5 of a lone
       maximum as printed in the wrong unit. For the 5 mV power-up row
       that is 0.0005 to 0.158 mV, and the crossings already give 0.113
       to 0.154 mV, so a good block would fail ``powerup_cold``.
     - The ``powerup`` bench is given ``as_printed = ["out_error_mv"]``
       and prints the size of the error, because ``as_printed`` also drops
       the sign check and a dead block's -405 mV would otherwise pass a
       maximum.
     - ``spec:powerup_cold`` on the clean block, and the fault
       ``no_startup``.
       Now ``spec:powerup`` (0.217 to 0.245 mV) and ``spec:powerup_cold``
       (0.113 to 0.189 mV) pass on the schematic with ``as_printed`` set,
       and ``no_startup`` fails ``spec:powerup_cold`` with its error read
       as 406 mV. The extracted block and the crossings are still
       missing.
     - partly covered
   * - TR6
     - medium
     - After the 10 mV step the extrema at ff_cold are 902, -328, 136,
       5.9, 38, 19.5 and 20.1 uV. The late ones are the slow tail of the
       mirror doublet, so a rule that successive peaks at least halve
       fails the clean design at tt and ff_cold.
     - Only extrema outside the 1 % band (100 uV) are judged, which
       leaves ratios of 0.36 and 0.41 at ff_cold.
     - The step check's tests with these records among them.
       Now ``tests/test_step.py`` passes the ff_cold record with the band
       and fails a decaying ringing under a slow tail once the band is cut
       to 0.1 uV. ``make step`` runs in CI at the three corners and passes
       the loaded follower, whose judged extrema at ff_cold are 898, -326
       and 135 uV.
     - covered

Cases of the fourth review
--------------------------

A fourth review read the plan for laying out, extracting and viewing the whole
amplifier against the landed project. Its five cases are named FR1 to FR5 in
the design review of the MOOPA plan (Fourth review), and the plan was changed
for each. Severity follows the scale of the first table.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 28 29 10

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - FR1
     - high
     - The amplifier as sized can't be drawn from the primitives. The mirror
       generator refuses four of the five bias groups, a mirror row would
       short the cascodes' sources, about fifteen devices fit no primitive,
       and MAP and MDP2 need wells tied to ``gp`` and ``dp1``.
     - A common-gate pair primitive, a single-device primitive whose well
       may take a named net, and bias rows grouped so that each keeps at most
       one odd unit count.
     - The test cells of every device of the amplifier in ``signoff run``
       and the own layout check, in the step that draws every device before
       the floorplan.
     - open
   * - FR2
     - high
     - With CM1 and CM2 cut to a quarter the sizing missed 20 of 146
       budgets and exited 1, so the build of a size fault stopped before any
       bench and ``signoff`` saw a failed build instead of a caught fault.
     - ``make sizing`` writes the sizes and prints every budget, and exits
       non-zero only when it can't size. ``make budgets`` is the gate that CI
       and ``make signoff`` run.
     - ``tests/test_budgets.py::test_weakened_sizing_is_written_and_the_gate_fails``
       (a fourfold Miller target writes two units a capacitor, ``make
       sizing`` exits 0 and ``make budgets`` fails naming the phase margin),
       the gate's own tests in ``tests/test_budgets.py``, and the faults
       ``miller_quarter`` and ``input_w_cut`` caught by
       ``spec:phase_margin`` and ``spec:offset`` once the ``loop`` and
       ``offset`` benches exist.
     - partly covered
   * - FR3
     - medium
     - The locked pending list holds no ``amp_classab:drc``, ``lvs``,
       ``pex`` or ``lef`` row, so any failure of these in the landing that
       sets the amplifier's layout is a sign-off failure, and a kept row
       under which nothing fails is one too.
     - The layout is set only once ``signoff run --only drc,lvs,pex`` is
       clean, a placed but unrouted block is signed off as its cells, and
       that landing drops the ``*/schematic`` row and every met row.
     - CI's ``signoff run`` on the landing that lays out the amplifier.
     - open
   * - FR4
     - medium
     - The LEF is an input of ``signoff``'s lef check and the datasheet is
       built from files that every ``signoff run`` empties, so as planned
       neither is checked or built in CI.
     - ``make layout`` writes the LEF, which the amplifier's ``[[cell]]``
       lists, and ``make datasheet`` runs after ``signoff run`` and reads its
       report.
     - The lef check in ``signoff run`` and the datasheet's generated-by
       line, in the step that builds the views.
     - open
   * - FR5
     - medium
     - Neither the kit's PMOS model nor its Magic extraction carries the
       capacitance of MAP's NWell on ``gp`` to the substrate, which costs
       about 0.8 deg of phase margin for 30 fF at ff, 1.14 V, 125 C, bcs.
     - Each floating well's capacitance is estimated from its area and
       perimeter and charged to its net's budget, and the well is drawn at
       its minimum enclosure.
     - The wiring budget report, in the floorplan step, and the
       single-device cells of MAP and MDP2.
     - open

Cases of the fifth review
-------------------------

A fifth review read the plan for the whole layout (placement, routing,
rails, extraction and the rows on the extracted block) against the landed
router, the routed cell ``input_fold``, the primitives and their extraction.
Its five cases are named VR1 to VR5 in the design review of the MOOPA plan
(Fifth review), and the plan was changed for each. Every row is open, and
the last column but one names the step that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 28 29 10

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - VR1
     - high
     - With PMOS on top, the Miller array and RB in the middle and NMOS
       below, 13 nets have devices in both outer rows. The router knows pins
       on a channel's edges and ends only, so ``gp`` under the array has one
       pin and is refused, and a net given an end pin stops there.
     - Two device rows face one channel, PMOS above and NMOS below, as in
       ``input_fold``. The Miller array and RB stand at the channel's ends
       and are reached through its end pins.
     - The floorplan issue: the floorplan's data with a test that every
       net's pins lie on the channel's edges or ends. Then the routed block
       in ``signoff run``.
     - open
   * - VR2
     - high
     - The array's ``top_a`` and ``top_b`` ports are on TopMetal2 and
       ``bottom`` on Metal4, with no Metal2 or Metal3 within 5 um. A router
       pin there puts a Via2 over nothing, so ``f2``, ``s9`` and ``out``
       would be open at CM1 and CM2, and the via would fail DRC.
     - The array brings each terminal down through a via stack to a Metal2
       strap on the router's grid, on the edge that faces the channel's end,
       with CM1's plate towards the PMOS row and CM2's towards the NMOS row.
     - The issue on the Miller array and the folded mirror: ``cmim_array``
       clean in ``signoff run`` with its new ports, and a routed test cell
       that joins the array to a channel.
     - open
   * - VR3
     - high
     - ``input_fold`` as extracted puts 82.3 fF of wiring on ``f1`` and
       104.5 fF on ``f2``, most of it on the drain straps of
       ``mirror_pmos``. With the array and the gate nodes added, the loop
       gives 54.4 deg at ff_cold and 51.7 deg at the fast, hot crossing.
     - M4 and M5 folded into two rows with their matched drain straps apart,
       then the sizing changed until the phase margin with the estimated
       wiring is at least 56.5 deg at every corner and crossing.
     - The issue on the Miller array and the folded mirror (the folded
       mirror), the floorplan issue (the wiring budget at every corner and
       crossing), and ``spec:phase_margin`` on the routed block.
     - open
   * - VR4
     - high
     - The router gives 10.7 fF for each of ``f1`` and ``f2`` and no
       coupling, against 82.3 and 104.5 fF extracted with 36.8 fF between
       them. A budget on the router's figure passes at ff_cold where the
       extracted figures fail.
     - Each net is charged its primitives' extracted strap shares, the
       route's figure over its measured ratio to extraction and a coupling
       term per neighbouring track, compared once with the extraction of
       ``input_fold`` within 15 %.
     - The floorplan issue: that comparison as a test of the wiring
       estimate, and the routed block's extracted figures beside the budget.
     - open
   * - VR5
     - medium
     - ``f2`` also reaches CM1's top plate and ``f1`` has nothing in the
       mirror position, so the router refuses them as a matched pair near
       the array. The Miller plates leave the array on opposite edges and
       map onto each other by a half turn.
     - ``f1`` and ``f2`` are matched between the input pair and M4 to M7
       only, CM1's branch is a separate part of ``f2`` with its capacitance
       printed, and the Miller plates are not matched nets.
     - The routed block: its report of matched nets and their imbalance,
       held to the routed report's limit on matched routes.
     - open

Mirror headroom study
---------------------

The figures of SR4 come from ``doc/studies/mirror_headroom.cir``, one
operating point of diode-connected ``sg13_lv_nmos`` devices at ff, 125 C and
1.14 V with ideal current sources. You can repeat it from a folder that holds
the kit's ``.spiceinit``::

   mkdir -p build/studies
   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/studies/
   cd build/studies && PDK=ihp-sg13g2 ngspice -b ../../doc/studies/mirror_headroom.cir

The printed 4 UT (0.1372 V) agrees with kT/q at 398 K taken by hand, and
VGS of MON at 6 uA/um (0.324 V) is close to the plan's estimate of about
0.30 V. A second run of the deck, with its corner library changed to tt and
its temperature set to 27 C, reads gm/ID 20.9 for M9 and
17.6 for M11, close to the 20 and 15 of First-cut sizing.
