Design review
=============

The architecture was reviewed before any layout was drawn, and every finding was accepted. This table follows each finding to the test or run that covers it in this repository. A finding is marked open where its test belongs to a block that is not built yet, and its row stands in ``signoff/pending`` until then. Figures of our own runs on this page come from the ``signoff run signoff/rectifier.toml`` that ``.ci/run`` made on a fresh clone of commit 288ca04, unless a paragraph names another run. The figures in the failing cases are the reviewers' own.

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
     - Offset row on the extracted comparator. Our stretch row ramp_comparator (comparator alone, both slopes, five corners). The binding ramp row and the rect rows are open until the controller and rectifier exist.
   * - R2
     - The planned offset window of -8 to 0 mV was late in the offset bench's own sign.
     - high
     - The turn-off offset is designed for +4 to +7 mV in the bench's sign, mean plus 3 sigma under 13 mV.
     - Offset row. ``tests/test_benches.py`` pins the sign of the offset, ramp and turn-on figures with a forced +5 mV source. The reverse-charge comparison at plus and minus 4 mV is open until the rect bench exists.
   * - R3
     - Start-up was never judged, and the starved inverter's output floats until the bias runs.
     - high
     - rect starts from VOUT = 0, the startup row, offset and delay at 1.4 V, and a weak pull-up.
     - Offset row runs at 1.4 V now. Startup row, pull-up and amplitude step open.
   * - R4
     - The iq bench missed the current that the input branch draws from NVC.
     - medium
     - iq sums the VOUT and NVC source currents.
     - Open until the iq bench exists.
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
     - Open until the controller exists.
   * - R8
     - After an early turn-off the last forward current lifts NVC above VOUT again, and a plain comparator chatters.
     - medium
     - Hysteresis. While the switch is off, the input device's source is fed through a long PMOS whose gate shares the pair's gate, which raises the turn-on threshold by about 100 to 150 mV.
     - Our binding row turn_on (60 to 250 mV, five corners, 1.4 to 3.3 V). Chatter count in rect open.
   * - R9
     - The rect rows run without mismatch.
     - medium
     - The reverse_mismatch row over 10 samples.
     - Open until the rectifier exists.
   * - R10
     - drift_mv was signed.
     - low
     - Print its magnitude.
     - Open until the rect bench exists.

Cases of the second review
--------------------------

All three cases hold for the plan. None is built yet, and each stands in ``signoff/pending`` under ``pumrect:review``.

1. The iq bench can read the off state twice. With 100 to 150 mV of hysteresis, NVC at 100 mV above VOUT does not turn our comparator on from the off state, so the bench must take NVC to 0 V, then to VOUT + 300 mV, then settle at +100 mV, and it must fail unless the gate is low in the first reading and high in the second.
2. A pull-up on the switch gate fights the last inverter of the driver. The pull-up belongs on the starved inverter's output, followed by an even number of plain inverters, and it must be weaker than the starved pull-down at every corner.
3. Nothing measures chatter. rect will print the most gate closings in any half-period, and a row of ours will hold it to one at every corner and over the mismatch samples.

Fault margins
-------------

Both figures are from extracted netlists of commit 288ca04 with 40 mismatch samples at tt, over the offset row's three supplies.

The ``halved_pair`` fault halves XMPI, the device whose source is at NVC. The ``signoff run signoff/rectifier.toml`` that ``.ci/run`` made on a fresh clone of that commit reports its mean plus and minus 3 sigma between 30.1 and 40.5 mV, so the nearest edge lies 15.1 mV outside the 15 mV limit. The shift adds to the designed positive offset, as R6 expects.

Halving XMPR instead was run once outside CI, with ``signoff sim signoff/rectifier.toml offset`` on a copy of that commit in which both XMPR fingers were 1 um in the schematic and the generator. The mean moved to -22.0 to -22.8 mV and the edges of mean plus and minus 3 sigma lay between -29.4 and -15.5 mV, so the row catches this fault by only 0.5 mV. This is the weak case that R6 describes, and it is why the NVC-side device is the planted one.

Two weaknesses found while the comparator was sized stay open. On the ramp the comparator alone opens 1540 ns early at ff 125 C and 2.7 mV/us (in the same signoff run of commit 288ca04), 40 ns past the window of our future ramp row, because a width-ratio offset grows with temperature while the lag shrinks. And the turn-on threshold of 100 to 150 mV means that Cp and CL share up to that much voltage when the switch closes, which costs about 56 pJ a half-period at 150 mV (0.5 Cp CL / (Cp + CL) times the square of the step), about 1 % of the energy delivered. Both are to be weighed on the rect bench. We keep the offset on the early side, because the controller's gate driver will add its delay to every case.

The hysteresis also bears on the delay bench. A step to 20 mV above VOUT cannot turn on a comparator whose turn-on threshold is 100 to 150 mV, so that bench's turn-on edge must start from a step that clears the threshold, in the same way as the iq bench of the second review's first case. This belongs to the controller's benches.
