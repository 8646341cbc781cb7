Design review
=============

The architecture was reviewed before any layout was drawn, and every finding was accepted. This table follows each finding to the test or run that covers it in this repository. A finding is marked open where its test belongs to a block that is not built yet, and its row stands in ``signoff/pending`` until then. Figures of our own runs on this page come from the ``signoff run signoff/rectifier.toml`` that ``.ci/run`` made on a fresh clone of commit bed0ac8 on two cores, on the extracted controller and the extracted rectifier, unless a paragraph names another run. The figures in the failing cases are the reviewers' own.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The comparator sees turn-off as a ramp of 2.7 to 8 mV/us, not a step, and a plain common-gate comparator opens the switch 1 to 2 us late.
     - high
     - The turn-off threshold sits a few millivolts above VOUT, and the second stage trips close to the first stage's high level so that node X needs a short swing.
     - Offset row on the extracted controller. Our binding ramp row on the extracted controller with pumrect_ad_switch as its load and its own bias, both slopes, five corners: -1275 to +348 ns at 8537af0, and -1335 to +268 ns at 959da8c, where the starved inverter's pull-up limit is twice as wide. The reverse row on the extracted rectifier gives 0.125 to 0.189 % at five corners.
   * - R2
     - The planned offset window of -8 to 0 mV was late in the offset bench's own sign.
     - high
     - The turn-off offset is designed for +4 to +7 mV in the bench's sign, mean plus 3 sigma under 13 mV.
     - Offset row on the extracted controller, mean plus and minus 3 sigma between 1.05 and 10.09 mV at tt from 1.4 V to 3.3 V. ``tests/test_benches.py`` pins the sign of the offset, ramp and turn-on figures of the controller's benches with a forced +5 mV source. ``tests/test_rect.py`` runs the rect bench on the converter followed by an ideal switch whose turn-off offset is forced: +4 mV gives less than half the reverse charge of -4 mV, and the -4 mV figure lies within 30 % of the hand estimate.
   * - R3
     - Start-up was never judged, and the starved inverter's output floats until the bias runs.
     - high
     - rect starts from VOUT = 0, the startup row, offset and delay at 1.4 V, and a weak pull-up.
     - The controller's benches power VOUT up from 0 V, and the turn_on row and the delay stretch row run at 1.4 V at all five corners, so the bias generator starts from 1.4 V at every corner. The offset row runs at 1.4 V at tt with mismatch. The pull-up XMPU on the starved inverter's output is followed by four plain inverters. ``tests/test_benches.py`` holds the gate at VOUT with the generator's start-up device removed, and shows READY within 10 mV of VOUT once the generator runs (tt, ss -40 C and ff 125 C at 1.4 V), so the pull-up carries no current against the starved pull-down. The startup row on the extracted rectifier: VOUT reaches 2.0 V in 18.2 to 20.3 us at five corners. The amplitude-step run outside CI on the extracted rectifier at commit 12cecaf (amplitude-step page): after 1.1 ms at a 0.8 V source peak, where the controller stops, VOUT reaches 2.0 V again 32.8 us after the step back at tt and 58.6 us at ss -40 C, and the switch closes once in each half-period.
   * - R4
     - The iq bench missed the current that the input branch draws from NVC.
     - medium
     - iq sums the VOUT and NVC source currents.
     - iq row on the extracted controller at five corners, at most 374 nA (ff 125 C, on state). The bench sums the currents of the VOUT, NVC and well-node sources. ``tests/test_benches.py::test_nvc_current_is_the_mirrored_branch`` checks at tt that the NVC current equals three times the generator current, taken as the drop across the rppd string over its resistance at 260 ohm per square.
   * - R5
     - A primitive checked alone has no well or substrate tie.
     - high
     - Each primitive signed off alone carries its own guard ring with the bulk pin on the ring's metal.
     - drc and lvs of every primitive cell in CI.
   * - R6
     - A halved input device could hide inside the offset row behind an offset of the opposite sign.
     - medium
     - Halve the NVC-side device, whose shift adds to the designed positive offset, and record the margin.
     - ``halved_pair`` fault in CI. Margins below.
   * - R7
     - The 20 mV step of the delay bench is about five times the real overdrive.
     - medium
     - Keep the step for the stretch row and add a ramp bench of our own.
     - The delay bench keeps the 20 mV steps for the stretch row (missed, see below), and our binding ramp row judges the controller on the ramp.
   * - R8
     - After an early turn-off the last forward current lifts NVC above VOUT again, and a plain comparator chatters.
     - medium
     - Hysteresis. While the switch is off, the input device's source is fed through a long PMOS whose gate shares the pair's gate, which raises the turn-on threshold to about 120 to 220 mV.
     - Our binding row turn_on on the extracted controller, 122.8 to 198.8 mV at five corners from 1.4 to 3.3 V. rect prints the most switch closings in one half-period, and our chatter row holds it to one on the extracted rectifier at five corners, and our chatter_mismatch row in each of the 10 mismatch samples at tt. Without the feedback capacitor XCF from OUT to Y, the switch closed up to eight times a half-period at ff and -40 C in a rect run outside the repository.
   * - R9
     - The rect rows run without mismatch.
     - medium
     - The reverse_mismatch row over 10 samples.
     - On the extracted rectifier, 0.110 to 0.151 % over the 10 samples. A fresh draw of 20 samples at each corner found two samples over 2 % at ss -40 C (2.19 and 2.64 %), which no row gates (datasheet, Mismatch at the other corners).
   * - R10
     - drift_mv was signed.
     - low
     - Print its magnitude.
     - rect prints drift_mv as a magnitude. The settled row on the schematic gives at most 0.09 mV.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The ramp window was met with a fixed bias from the bench, and the generated bias falls at cold and rises at hot.
     - high
     - The ramp row runs on the controller with its own bias. The offset is made flatter over temperature, with part of it from a threshold difference that falls with temperature.
     - Our ramp row's bench at five corners, both slopes and 1.4 and 3.3 V, in a ``signoff sim signoff/rectifier.toml ramp --samples 0 --at slope=2.7,5.2 --at vdd=1.4,3.3`` run on the extracted controller of the design of commit a714c6d: -1414 to +388 ns. The late side over mismatch is held at ss -40 C by our ramp_mismatch row (40 fixed samples, +774 ns at the latest against 780 ns) and was met by a fresh draw of 40 rect samples at each corner on the extracted rectifier, 1.383 % reverse charge at the most (R21 below). The early side is not held over mismatch: at ff 125 C, 2.7 mV/us and 1.4 V, 17 of 40 samples (seed 43002) open earlier than -1500 ns, down to -2014 ns, which costs bypass conduction and not reverse charge. No row gates the early side with mismatch, and it stands in the pending row ``pumrect:review:r11``. The ramp row now holds at ff 125 C with the controller at 1.4 V (-1414 ns, where it read -1602 ns before the mend).
   * - R12
     - A separate generator branch to feed the comparator's mirror pushed the controller past 500 nA at ff and 125 C.
     - medium
     - The generator's diode is the reference of the comparator's sinks, so the controller draws 2 Igen + 2.1 Ibranch.
     - iq row at five corners on the extracted controller, at most 374 nA (ff 125 C, on state), 126 nA under the limit. Over mismatch, the iq runs of the controller's draw at commit 12cecaf (8 samples at each corner, seeds 33011 to 33015) stay at or under 414 nA (ff 125 C), which no row gates (rect runs report, Controller benches). At the crossings the most is 380 nA without mismatch (ss 125 C with bcs passives), and a draw of 20 samples there gives a mean plus 3 sigma of 474.6 nA (crossing runs, Controller).
   * - R13
     - A sense line that also feeds the gate driver dips the comparator's reference during the gate edge.
     - low
     - The driver has its own supply pin VDRV, tied to the VOUT strap at the level above.
     - The rc comparison run outside CI at commit 12cecaf (datasheet, Wire resistance): at tt on the rectifier extracted with wire resistance, the comparator's VOUT piece dips 7.87 mV below the pin during the gate edges, while the driver's own piece dips 42.12 mV. The rect figures stay within 0.23 points of the capacitance-only extraction, with one closing in each half-period.

Cases of the second review
--------------------------

1. The iq bench could read the off state twice. It now takes NVC to 0 V, then to VOUT + 300 mV, then settles at +100 mV and later at -100 mV, and it prints no figure unless the gate is below 10 % of VOUT in the first reading and above 90 % in the second. ``tests/test_benches.py::test_iq_in_the_wrong_state_fails`` runs both wrong cases. The case is closed by the iq row, which reads both states on the extracted controller at five corners (122 to 374 nA).
2. A pull-up on the switch gate would fight the driver's last inverter. The pull-up XMPU sits on the starved inverter's output Y, four plain inverters follow, and READY turns it off once the bias runs (case R3 above). The case is closed by the iq row, whose on-state reading would carry any current of a pull-up that fought the driver (at most 374 nA, ff 125 C), and by the test of R3 that shows READY at VOUT once the generator runs.
3. rect prints the most gate closings in any half-period, and our chatter row holds it to one at every corner. Our chatter_mismatch row holds it to one in each of the reverse_mismatch row's 10 samples, on the extracted rectifier, and every sample closed the switch once a half-period. The case is closed, and its pending row is gone.

Findings of the third review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - Rect runs stopped on seeds that CI does not draw, with "Timestep too small" and NaN in the solution, and one stopped run printed figures.
     - high
     - The cause is a fold of the solver at each comparator snap, where PSP103's missing junction limiting turns one long Newton update into NaN (see the rect runs report, Cause). On the schematic the bench ran Gear with trtol=1 and pivtol=1e-8 and a 50 ns step cap. On the extracted rectifier it runs KLU with trtol=0.5, because Sparse with pivtol=1e-8 still stopped there and was too slow, and KLU checks no pivot (rect runs report, The extracted rectifier). A transient that stops before its stop time prints no figure.
     - The after draw of the rect runs report: 0 of 210 fresh runs stopped (five corners, 2.5 V and 0.8 V, seeds 31001 to 31005), against 7 of 110 before. Every stopped run is a kept case that ``make kept`` reruns outside CI. ``tests/test_rect.py::test_stopped_transient_prints_no_figure`` and ``tests/test_benches.py::test_stopped_transient_prints_no_figure`` run each bench on a test-only netlist whose transient cannot finish and fail it when any figure is printed. The controller's benches shared the failure and set pivtol=1e-8 as well, and a fresh draw of 705 controller runs finished every one (rect runs report, Controller benches). They now run KLU, and a fresh draw on the extracted controller at commit 12cecaf, seeds 33011 to 33015, finished all 285 runs of the offset, delay, hysteresis, iq and nominal ramp benches and all 90 ramp samples, none stopped (rect runs report, Controller benches). On the extracted rectifier, a fresh draw of 20 samples at 2.5 V and 0.8 V at each corner (seeds 32001 to 32005, commits 12cecaf and 8ad3d9a with the same benches) finished all 210 runs, none stopped (rect runs report, The extracted rectifier, Draws).
   * - R15
     - Our tests re-derived LU.b, Mn.e and the grid, which the kit's deck that signoff runs already checks.
     - medium
     - The helpers and their tests are gone, and so are the pending rows for own LU.b and wide-spacing checks.
     - signoff's drc on every cell in CI.
   * - R16
     - At a 0.8 V source peak the start-up measure found nothing, and the bench's other figures rested on it, so vce_low_input was not measured at three corners.
     - low
     - The bench prints no start-up time where VOUT never reaches 80 % of the peak, which leaves the startup row without a figure and so fails it, and prints every other figure.
     - The vce_low_input row printed with its figure at every corner (missed at tt, ss -40 C and ff -40 C with 27.2, 6.6 and 40.0 %, met at ss 125 C and ff 125 C with 80.2 and 85.3 % in the after draw). ``tests/test_rect.py`` shows that a run which never reaches 80 % prints every figure but the start-up time, and that the start-up time is printed once VOUT gets there.
   * - R17
     - The plan described a well regulator and a comparator well other than the ones built.
     - low
     - The plan follows the built design.
     - The plan's Active diode and Comparator sections, and the active diode page.
   * - R18
     - Every rect row was planned on the extracted netlist before the stops were fixed, and a finishing share of 30 runs cannot tell fixes apart.
     - high
     - Stops fixed before the extracted rect rows. Every stopped run is kept as a case, and fixes are scored on fresh draws of at least 200 runs.
     - Seventeen kept cases in ``tests/cases/kept_runs.csv``: fifteen on the schematic, of the review's draw, of the draw before the fix and of two rejected option sets, and the two stopped runs of the extracted rectifier (CI's tt sample 6 with Sparse and sample 7 with KLU and trtol=1), which ``make kept`` reruns on the extracted netlist. The after draw of 210 runs bounds the rate of stops under 1.4 % a run (2.9 % at 2.5 V). On the extracted rectifier a draw of 210 runs at five corners stopped none (rect runs report, The extracted rectifier, Draws).
   * - R19
     - Fixes were scored by finishing share, not by processor time.
     - medium
     - Each option set is scored on both, and the chosen one lets the step cap rise from 20 ns to 50 ns.
     - The options table of the rect runs report gives the processor time of each option set, and the README gives the time of one rect run before and after and of the two-core ``.ci/run``. One extracted rect run took 65 to 78 s of processor time at 2.5 V in CI's two-core run (ss -40 C the slowest), under the review's ceiling of about 2.5 minutes, once the bench ran KLU and the rows simulated the rectifier with its parallel fingers merged (193 to 202 s with KLU alone, about 500 s with neither).
   * - R20
     - The regulator's second device barely takes the well towards NVC, so the NVC-side diffusions are forward biased during start-up and before each turn-on.
     - low
     - The active diode page says what the circuit does and records the junction current and its cost. The regulator stays as drawn.
     - ``tests/test_well.py`` runs the active diode's schematic at tt, ff 125 C and ss -40 C with NVC 0.6 V above VOUT and holds the junction current within a factor of two of the diode equation. The current in the well is 32 nA at tt, 6.8 uA at ff 125 C and 25 pA at ss -40 C. The 2.5 to 20 uA of the review is the regulator's channel current, which flows on to VOUT. A resized regulator that lets VB follow NVC was run on the schematic and costs 240 to 300 mV more bypass drop at 1 mA (active diode page, A resized regulator).

Findings of the review after the rectifier layout
-------------------------------------------------

R22, R24, R25 and R26 concern the analog switch and the pre-amplifier, which are not built yet, and are taken up with those blocks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - One mismatch sample in 16 (612250016 of seed 20261225) went past the 2 % reverse limit at four corners, 6.05 % at ss -40 C, and a draw of 20 at ss -40 C (seed 32002) had two over it, while CI's ten fixed samples at tt stayed at 0.151 %. The random offset, about 1.5 mV, is 0.9 to 1.7 us of opening time at 3 sigma on the sensed slope.
     - high
     - The comparator's sinks are stacks of devices in series with four times the gate area, the pair has four fingers a device with its offset re-centred, and a turn-on boost wins back more than the PCE that the larger pair's wiring cost (comparator, Turn-off over mismatch). A CI row of ours, ramp_mismatch, holds the opening over 40 fixed samples at ss -40 C.
     - The ramp_mismatch row on the extracted controller: +774 ns at the latest against its 780 ns. A fresh draw of 40 samples at each of the five corners on the extracted rectifier of commit a714c6d (seeds 42001 to 42005): no sample over 2 %, 1.383 % the most (ss -40 C, sample 420020040), no run stopped (rect runs report, Fresh draw of the mended turn-off). 31 more samples at ss -40 C (seed 43001) reached 1.608 % (430010027). The six kept cases (``make kept-reverse``) all came inside the limit: 612250016 at 0.168 % (tt), 0.139 % (ss -40 C), 0.159 % (ss 125 C) and 0.190 % (ff -40 C), 320020008 at 0.180 % and 320020010 at 1.350 %. That run stopped one other sample of the ff -40 C draw (612250013), which is now a kept stopped run. On the ramp bench a separate draw of 40 samples at ss -40 C (seed 43001) has one sample at +814 ns, past the row's limit, so the row's fixed samples do not reach the tail either.
   * - R23
     - A locked row of 10 fixed samples at ss -40 C would re-run the ten draws that miss the tail, since signoff gives sample k the same seed at every corner.
     - high
     - No such row was locked. Our ramp_mismatch row holds the opening over 40 fixed samples at the slowest corner, and the fresh draws of 40 samples a corner are the measure at each review.
     - The ramp_mismatch row in ``signoff/rectifier.toml`` and the fresh draw above. The row's 40 samples are still one fixed set, and a fresh draw of the ramp bench found a later sample than any of them (R21).

Review of the mended comparator
-------------------------------

The turn-off mend changed the comparator's topology: a turn-on boost (XMNO and XMNL2) joined the starved pull-down, and the branch sinks became stacks in series. Issue 21 asked for one reviewer with no part in the mend to read the changed comparator page and the specification before layout. That did not happen before layout: the review ran on the laid-out design of commit 520c23c, in a copy outside the repository, on the schematic, with two cores. The reviewer ran the iq, hysteresis, offset, ramp and delay benches at five corners (``signoff sim signoff/rectifier.toml iq hysteresis offset ramp delay --schematic --samples 0 -j 2``), power-up decks with READY low and NVC 0.3 V above or below VOUT at five corners and 1.4 and 3.3 V with both sizes of XMS, and every ramp and hysteresis deck again with a check for a second gate crossing. Every row held. The boost never pulled the gate low before READY rose, XMS carried at most 37 pA after start-up, and no case re-closed the switch after turn-on. Not checked: a rect run, mismatch samples, the extracted netlist, and whether XMPU stays weaker than the starved pull-down at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - At tt and 5.2 mV/us on the schematic's ramp deck, the gate crosses half supply at 52.500 us, falls back to -0.11 V at 52.518 us and rises for good at 52.748 us; the bench reports the first crossing (-192 ns). With Gear the same deck opens cleanly at -201 ns, and without XMNO at -212 ns. Under the trapezoidal rule the gate jumps from 3.20 V to 0.12 V in one step and rings 0.1 V about both rails, so the reviewer reads it as numerical ringing in the XCF loop, but did not rule out that the boost's step of pull-down current at turn-off makes the loop more prone to it. A counter of gate edges could count a false closing.
     - low
     - Rerun the case with a 5 ns step cap or a lower trtol to show whether the runt is numerical, and make the edge counters ignore pulses under about 50 ns or check the ramp bench for a second crossing.
     - Open, in the pending row ``pumrect:review:m1``. Not rerun here. The rect bench's closings counted one closing a half-period in every run of the fresh draw (205 runs) and in CI's chatter and chatter_mismatch rows, and the ramp row's figure moves by 9 to 20 ns between the three decks.
   * - M2
     - The ramp deck at ff -40 C and 2.7 mV/us reads -1544 ns on the schematic, past the row's -1500 ns edge.
     - low
     - Quote the extracted figure of the design with the boost.
     - The ramp row on the extracted controller in the ``.ci/run`` of commit c62c231: -1155 ns at ff -40 C and 2.7 mV/us, and -1154.6 to +387.8 ns over the row. The row signs off on the extracted netlist, which opens 300 to 480 ns later than the schematic (comparator page).
   * - M3
     - Reasoned, not run: when OUT starts to rise at turn-off, XMNO adds three times XMNL of pull-down on Y for a moment, against XCF's regeneration, and moves X's trip point by about n UT ln 4 (about 50 mV on X, well under 1 mV on NVC). The nominal ramp runs show no effect, and it was not checked over mismatch at ss -40 C.
     - low
     - One ramp_mismatch run with the boost in and out, comparing the late tail.
     - Open, in the pending row ``pumrect:review:m3``. With the boost in, the ramp_mismatch row holds at +774 ns against 780 ns; the run without it was not made.

Fault margins
-------------

Both figures are from extracted netlists of commit 8537af0 unless named otherwise with 40 mismatch samples at tt, over the offset row's three supplies.

The ``halved_pair`` fault halves XMPI, the device whose source is at NVC, from 3.7 um to 1.85 um a finger (before the turn-off mend). It now runs on the controller. The ``signoff run signoff/rectifier.toml`` that ``.ci/run`` made on a fresh clone of that commit on two cores reports its mean plus and minus 3 sigma between 20.7 and 31.9 mV, so the nearest edge lies 5.7 mV outside the 15 mV limit (15.1 mV for the comparator alone at commit 288ca04). The shift adds to the designed positive offset, as R6 expects. At commit 959da8c, with the feedback capacitor and the wider pull-up limit, the same run on eight cores gives 20.6 to 32.2 mV, caught by 5.6 mV, and so does the two-core run of commit bed0ac8 (20.59 to 32.24 mV).

After the turn-off mend the input device has four fingers of 4.52 um, and the fault halves them to 2.26 um. ``signoff run signoff/rectifier.toml --only faults -j 4`` on the design of commit a714c6d with the offset bench's pivrel=1e-2 (rect runs report, Controller benches) gives mean plus and minus 3 sigma between 22.08 and 29.19 mV, so the nearest edge lies 7.1 mV outside the 15 mV limit. Before pivrel was set, one of those 120 runs stopped and the fault check failed for want of its figure.

Halving XMPR instead was run once outside CI, with ``signoff sim signoff/rectifier.toml offset`` on a copy of that commit in which both XMPR fingers were 1.5 um in the schematic and the generator. The mean moved to -15.0 to -15.6 mV, and the edges of mean plus and minus 3 sigma lay between -20.5 and -10.1 mV. The row catches this fault by 5.5 mV at its worst edge, while the other edges lie inside the limit. This is the weak case that R6 describes, and it is why the NVC-side device is the planted one.

The turn-on threshold of 122.8 to 198.8 mV means that Cp and CL share up to that much voltage when the switch closes, which costs about 99 pJ a half-period at 198.8 mV (0.5 Cp CL / (Cp + CL) times the square of the step, with Cp = CL = 10 nF), about 1.6 % of the 6.3 nJ that a 20 kohm load takes in a half-period at 2.24 V. The slow turn-on edge of the controller (see the controller page) adds to it: in the last period of the tt rect run, rerun with NVC saved (datasheet, Extracted against schematic), the switch closes with NVC 310 mV above VOUT on the schematic and 386 mV on the extracted rectifier, which costs 240 and 373 pJ a half-period, the largest single loss. On the rect bench, with this charge sharing and the converter's drops included, PCE is 92.29 to 93.64 % at the five corners on the extracted rectifier.

Rows out of reach
-----------------

The specification's stretch row vce_low_input asks for VCE of at least 60 % at a 0.8 V source peak, at every corner. It stays in ``signoff/pending`` as missed, with its figures on the extracted rectifier.

Analysis. The controller needs a VOUT of 1.4 V, so at a 0.8 V peak the switch never closes as designed and the current reaches VOUT through the converter and the diode-connected bypass alone. 60 % means a mean VOUT of 0.48 V into 20 kohm (24 uA), so the converter's pair and the bypass together may drop no more than 0.32 V at the peak. At 0.8 V the converter's devices see at most 0.8 V of gate drive and the bypass sees only its own drop, so both work near or under threshold, where each tenfold width buys about n Vt ln 10 of drop: some 80 to 100 mV at 27 C and 60 to 80 mV at -40 C. On the schematic the corner that decides is ss -40 C, where the bypass alone holds VOUT lowest (6.6 %). The extracted rectifier gives 46.6 % there and 28.0 % at tt, the lowest of its corners. That run takes nine times the schematic's input power at ss -40 C, which was not looked into (datasheet, Extracted against schematic), so the attempts were judged at both tt and ss -40 C.

Three attempts were run on copies of the schematic of commit 07506b9, outside the repository's history, each with ``signoff sim signoff/rectifier.toml rect --schematic --samples 0 --corner tt,ss_cold --at vin=0.8`` (two runs of about 60 s each). The design in this repository was not changed by them.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Attempt
     - VCE at tt
     - VCE at ss -40 C
     - Reading
   * - Design as drawn (bypass 40 um, converter as drawn)
     - 27.2 %
     - 6.6 %
     - VOUT 0.22 V at tt
   * - 1: bypass 300 um (pumrect_switch_pmos_w10_l0p45_f30_r3 in place of the 40 um device)
     - 32.1 %
     - 11.2 %
     - 7.5 times the width gains 39 mV at tt, because the converter's drop stays
   * - 2: attempt 1 and each of the converter's four devices three times (repeated instances)
     - 33.7 %
     - 12.4 %
     - three times the converter gains 13 mV at tt: the bypass holds most of the drop
   * - 3: attempt 2 with a bypass of ten 300 um devices (3000 um)
     - 46.3 %
     - 22.3 %
     - ten times the bypass gains 100 mV at tt and 79 mV at ss -40 C, as the analysis expects

Extrapolated at the same slopes, 60 % at tt (0.48 V against 0.37 V) would take more than another tenfold bypass (over 30 mm of gate width, 75 times the 400 um switch), and at ss -40 C (0.48 V against 0.18 V) nearly four more decades. The row is out of reach with a bypass diode and 3.3 V devices. A structural change would be needed: a start-up that closes the switch below the controller's 1.4 V floor breaks R3's rule that the gate rests at VOUT until the controller runs, and the kit's thin-oxide devices, with their lower threshold, do not stand the 2.5 V peak of the other rows. Neither was tried. None of the attempts was laid out or run at the other three corners or at 2.5 V, where a wider bypass adds leakage and junction capacitance at NVC.
