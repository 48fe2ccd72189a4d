Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. Each finding below has its failing case, its severity, the fix taken, and the test or run that covers it. A second review of the plan added cases C1 to C6, a review of the revised bias chains added cases V1 to V6, a review of the two-stage flush driver added cases W1 to W4, and a review of the resized dither chains and the longer blank count added cases X1 to X6. Where a test comes in later work, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Stage delays of 40 and 50 ps lie below the unstarved floor of a kit inverter pair, so iref would not set the unit.
     - serious
     - The floor was measured first (167 ps typical, 262 ps slow) and the line currents were set from it. The fast line runs at 1.2 times its floor, below the 1.5 to 2 of the plan, because the 200 MHz window does not allow a slower line.
     - ``benches/floor.sp``, figures ``floor_fast_ps`` and ``stage_*_ps_iref_*``, recorded in doc/floor.md (typ and slow, outside CI).
   * - R2
     - With real delays the coarse STOP at k = 8, code 15 comes after the trigger's fall, and the flush leaves no quiet time.
     - serious
     - The fast line is the same in both ranges and only the slow line changes. The measurement window stays open a delay of about 1.2 ns after the trigger's fall (a starved delay line on the fast bias), and every tile is flushed in parallel when it closes.
     - ``benches/func.sp`` at 45 % and 55 % duty, figure ``func.bad_pairs``, every corner.
   * - R3
     - The dither span depends on the share of the falling transition, C1/(C1 + C2), and unequal X1 and X2 loads move it to 0.79 or 1.21.
     - serious
     - A dummy gate equal to the tap buffer input sits on the X1 node, and tig_vcd copies a line stage with its loads.
     - ``benches/dither.sp``, figures ``dither.span_*_lsi``, every corner. The extracted array comes with the layout.
   * - R4
     - The string current loads the replica diodes and shrinks the span.
     - serious
     - 480 kohm of rppd string against replicas at a sixth of the line current.
     - ``benches/dither.sp``, figures ``dither.span_*_lsi``, every corner.
   * - R5
     - With injection after X1, interval(k = 1, code 0) sits near zero and STOP can lead START.
     - serious
     - Complementary dither (STOP on the code, START on 15 minus the code) and a fixed half unit in STOP from one starved rising transition at the slow bias.
     - ``benches/func.sp`` and ``benches/sweep.sp``, figures ``shortest_*_ps`` and ``bad_pairs``.
   * - R6
     - Sorting all 512 intervals reads a staircase for a perfect generator.
     - serious
     - Cells are averaged over d before sorting.
     - ``tests/measure.test``, the ideal set reads 0 on cell means. The model bench comes later.
   * - R7
     - Tap path offsets appear as odd/even INL because every k taps one parity.
     - serious
     - Tap buffers were enlarged from minimum size, which took the tap offset sigma from about 7 ps to about 3 ps. The 0.45 ps target is not reached.
     - ``benches/mismatch.sp``, figures ``tap_sigma_*_ps`` and ``parity_*_ps`` (30 samples); ``benches/sweep.sp``, figures ``sweep.inl_*_lsi``.
   * - R8
     - Sequencer power is left out and would exceed the budget.
     - serious
     - Selects are decoded from the counters. The gate-level sequencer on the bench supply comes with the flow.
     - ``benches/power.sp`` runs without the sequencer's power, which is listed in signoff/pending.
   * - R9
     - Records miss codes after reset, at the ramp ends and after a range change.
     - moderate
     - Records are monotone ramps from reset at code 0, and blank triggers advance nothing.
     - ``tests/seq/tig_seq_test.sv`` checks each (k, d, code) once over two records. Range handling and the four-record bench come later.
   * - R10
     - The DAC settles far slower than a trigger period.
     - moderate
     - A local bias chain in each tig_vcd takes the tap on one small gate, and the sequencer blanks eight triggers after each code change, the count measured to settle a one-code step to an eighth of a step at the slow corner (V4, X1).
     - ``benches/settle.sp`` (outside CI), figures ``settle.blanks_*``; ``benches/dither.sp``, figures ``step1_error_*_lsi`` and ``step8_error_*_lsi``.
   * - C1
     - A starved loop cannot flush in the trigger's low time.
     - serious
     - Every tile returns to its idle level at once through a flush device on its X2 input when the window closes. The budgets were redone from the measured floor.
     - ``benches/func.sp`` at 55 % duty, figure ``func.bad_pairs``.
   * - C2
     - No row checks the select delay after the trigger's fall.
     - serious
     - Selects now change when the window closes, 1.2 ns after the fall. A slack constraint on the select outputs needs the flow, which is not built.
     - Listed in signoff/pending with the logic flow.
   * - C3
     - Rows bound to the extracted layout are judged on the schematic.
     - serious
     - Not built. The array layout, its analog configuration and the extracted netlist in func and the model come later.
     - Listed in signoff/pending under the layout.
   * - C4
     - The dither span budget had a 16/15 error and left out bias mismatch.
     - serious
     - Half segments at both ends of the string. The span under mismatch is not yet measured.
     - ``benches/dither.sp``; the mismatch run of the span is listed in signoff/pending.
   * - C5
     - A range change during reset fires triggers before the bias settles.
     - moderate
     - Not built. Reset must load the same 64-trigger blank count as a range change.
     - Listed in signoff/pending with the sequencer's range handling.
   * - C6
     - The sequencer could not produce the short bench stimulus, and func mixed codes in the unit.
     - moderate
     - tig_seq has parameters for its start state and step order, and func takes unit and INL at code 8 with the extreme codes as extra triggers.
     - ``benches/func.sp``, figures ``func.unit_*_ps`` and ``func.inl_*_lsi``.

Second review
-------------

After the first circuits, the plan's tile was revised to a short stage, and a reviewer who had no part in the revision worked cases through it by hand (S1 to S6). The tile as designed departs from the revised plan in its taps, its flush and the holders on the unmeasured edges (doc/tile.md); a further reviewer worked cases through that tile on the kit's models (T1 to T8), and another through the revised tap (U rows). Findings S2, S6 and the DAC rows are covered by the dither bench; where a row names a figure, the README gives its value and run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The matching rules conflicted, and at 1.3 times a 132 ps floor the stage difference still read 19 % of the unit.
     - serious
     - A short tile: a NOR and an inverter per line with nothing in series, switches split into separate instances and sized against the node capacitance. The rule is held in picoseconds per line stage.
     - ``benches/mismatch.sp`` (30 samples), figures ``mismatch.diff_*_ps`` and the tile-to-tile figures; ``make mismatch-breakdown`` (doc/mismatch.md); ``benches/floor.sp`` at typ and slow (doc/floor.md).
   * - S2
     - Neither START option of a full-copy dither stage gives the span (2.0 units, or a 0.12 LSI bow).
     - serious
     - A 32-segment string with both trees on its middle sixteen taps, tap c at (8.5 + c)/32, and a full line-stage copy in each dither stage.
     - ``benches/dither.sp``, figures ``dither.span_*_lsi``, ``dither.min_step_*_lsi`` and ``dither.curve_*_lsi`` at every corner; the DAC bit-order patch in tests/faults, which is not run, because the dither bench that catches it would add about 40 minutes to CI after the spec runs.
   * - S3
     - The INL budget does not close with a 1 ps tap offset.
     - serious
     - Taps that switch only in the selected tile, a sensing PMOS with nothing opposing it and an OR tree per line in place of per-tile gates onto a shared bus (see T2).
     - ``benches/mismatch.sp``, figures ``mismatch.tap_sigma_*_ps`` and ``mismatch.parity_*_ps``; ``benches/sweep.sp``, figures ``sweep.inl_*_lsi``. The model's INL rows come with the model.
   * - S4
     - Line power is over the limit once every node switches twice a trigger.
     - serious
     - Switch area traded against node capacitance, flush sized at about four times the starved current so that its fight ends within one transition.
     - ``benches/power.sp`` in both ranges at typ. The gate-level sequencer's share comes with the flow and is listed.
   * - S5
     - The shortest interval was budgeted on the tap offset alone.
     - moderate
     - A fixed offset in the STOP dither stage, set from the whole spread printed by the mismatch bench.
     - ``benches/mismatch.sp`` prints each part of the spread; ``func.shortest_*_ps`` and ``sweep.shortest_*_ps``.
   * - S6
     - The DAC settles too slowly when its tap drives line-sized gates.
     - moderate
     - Each dither stage takes the tap on one small gate of a local bias chain.
     - ``benches/dither.sp``, figures ``dither.step1_error_*_lsi`` and ``dither.step8_error_*_lsi``.
   * - T1
     - Flush devices of 0.6u and 1.2u lost to 400 µA starved drivers, so at the slow corner the loop never cleared after a trigger or at power-up, and at typ it drew about 7 mA for 0.86 ns.
     - serious
     - Flush devices of 2u (NMOS, X2 node) and 4.5u (PMOS, X1 node), about four times the starved current.
     - ``benches/func.sp`` at 55 % duty at every corner, figure ``func.bad_pairs``; ``benches/power.sp``.
   * - T2
     - The tap path through two inverters and a transmission gate per tile onto a shared bus took 270 ps, and its offset sigma was 3.1 ps at typ and 5.4 ps at the slow corner, for a fine INL of about 0.57 LSI at 3 sigma.
     - serious
     - An unopposed PMOS sense gate per tile and an OR tree per line in the array, so the per-tile part of the path drives only a light load.
     - ``benches/mismatch.sp`` (30 samples), figures ``mismatch.tap_sigma_*_ps``; ``benches/sweep.sp``, figures ``sweep.inl_*_lsi``.
   * - T3
     - The tile array drew 1.2 mW at typ, most of it in the flush fight.
     - serious
     - The stronger flush ends the fight, and the switches were sized down.
     - ``benches/power.sp``, both ranges at typ.
   * - T4
     - A 12 ps STOP offset keeps the shortest interval only 2.7 sigma above zero at the slow corner.
     - moderate
     - The offset is set from the spread that the mismatch bench prints.
     - ``benches/mismatch.sp``, figures ``shortest_*``; ``sweep.bad_pairs``.
   * - T5
     - The flush is released by the trigger edge that injects, and a release 200 ps late moves an interval by 15 ps.
     - moderate
     - The trigger bus is gated by the flb net itself, so the bus edge cannot reach a tile before its flush devices are off.
     - ``benches/func.sp`` at every corner.
   * - T6
     - The tile note quoted a starving overdrive of 0.1 to 0.2 V and thresholds that disagree with the kit.
     - moderate
     - The note now gives the measured overdrive, about 0.34 V, which keeps the plan's 0.3 V rule.
     - doc/tile.md.
   * - T7
     - Each line stage varies by 1.05 and 1.12 ps, above the plan's 0.9 ps cap.
     - minor
     - Open: the stage difference meets the 15 % row with the present switches, and larger switches cost line power.
     - ``benches/mismatch.sp``, tile-to-tile figures.
   * - T8
     - The untrimmed unit is 16 % low at the fast corner, against a 12 % target.
     - minor
     - Open: within the 30 % row.
     - ``benches/func.sp``, figures ``func.unit_*_ps`` at every corner.
   * - U1
     - The revised tap offset sigma is 1.2 to 1.3 ps at the slow corner against 0.45 ps; its per-tile part alone takes the INL budget to about 0.29 LSI.
     - serious
     - Open. The mismatch bench reads 0.93 ps (fine) and 1.56 ps (coarse) at typ; the slow corner is not run with mismatch. A per-tile target of 0.7 ps and a tree without a per-tile input device are proposed and not built.
     - ``benches/mismatch.sp``, figures ``mismatch.tap_sigma_*_ps``; ``benches/sweep.sp``, figures ``sweep.inl_*_lsi``; listed in signoff/pending (tap_offset).
   * - U2
     - Tap power at 200 MHz, with the sense gates' share of the flush charge, is 0.23 to 0.28 mW against the 0.06 mW the budget gives it.
     - serious
     - Open. The power bench reads 0.95 mW (fine) without the sequencer; no breakdown by block has been run.
     - ``benches/power.sp``; listed in signoff/pending (power_fine, power_coarse).
   * - U3
     - The tree's per-tile NOR input device gives 0.9 to 1.2 ps of tap offset and does not cancel over d.
     - moderate
     - Open. The tile note's claim covers only the shared devices of the tree.
     - A breakdown with the tree's input devices as a group of their own is not built.
   * - U4
     - The sense gate adds 16 to 21 fF to each X1 node and halves its slope where the tap senses.
     - moderate
     - Counted: the floor, unit and power figures are taken with the sense gates in place.
     - ``benches/floor.sp``, ``benches/func.sp``, ``benches/power.sp``.
   * - U5
     - The tap path's return after the window closes is not budgeted, and its flush device fights an unstarved PMOS pair.
     - moderate
     - Open; func counts no bad pair at 55 % duty at any corner.
     - ``benches/func.sp`` at 55 % duty, figure ``func.bad_pairs``.
   * - U6
     - A tile selected before its X1 node is flushed fires a bus pulse while the window is closed.
     - minor
     - Open; the output enable keeps it off the pins.
     - ``benches/func.sp``, figure ``func.bad_pairs``.
   * - U7
     - The tap delay depends on the X1 slope, so the shortest interval in coarse at the fast corner falls under 0.4 unit with a 12 ps offset.
     - minor
     - The STOP offset is larger than 12 ps: func reads a shortest interval of 29.8 ps (fine) and 44.7 ps (coarse) at the fast corner.
     - ``benches/func.sp``, figures ``func.shortest_*_ps``.
   * - V1
     - After a range change the slow line takes 210 to 367 ns to settle within 1 %, and the fast line, whose range does not change, jumps by 5 to 7 %: the range units switched off at their drains kick the shared reference node, and the sixteen-device stacks put about 125 µm² of gate on each bias line.
     - serious
     - The range units are steered into a dump diode and never switched off, and the footer side has its own PMOS units from the reference, in parallel with the header side, so each bias line settles through one diode. The stacks stay at sixteen devices for their matching.
     - ``benches/range.sp``, figures ``range.settle_to_*_ns`` at every corner: 93 to 149 ns, read on the footer currents alone. The slow line's header current settles later and is not read (doc/failures.md).
   * - V2
     - The copy chain of the dither stage gains differently at the two string ends, because its 1:4 NMOS mirror and the replica sinks run at other drain voltages than the line's sinks; the coarse span reads 0.77 at the fast corner.
     - serious
     - Open in part. The mirror is 1:8 from an input at an eighth of the line current, and its gain is set from the span (0.77 of the line current in the fine range, 0.67 in the coarse range through a unit steered by the range pin). The fine span reads 0.94, 1.12 and 0.88 at typ, slow and fast, the coarse span 0.90, 1.03 and 0.83, all met since the flush engages with sharp edges; the chain's drift over the corners is still there, and the coarse curve's least step is only 0.0001 LSI at the slow and fast corners.
     - ``benches/dither.sp``, figures ``dither.span_*_lsi`` and ``dither.min_step_*_lsi`` at every corner.
   * - V3
     - Four 1u/1u replica diodes at each string end give a fine span sigma of 0.12 over mismatch, because the end difference is only 17 mV.
     - serious
     - Each end has eight 1.4u/2.8u replicas (31 µm²) at a higher overdrive: the end difference is 37 mV (fine) and 100 mV (coarse) with a sigma of 0.72 and 0.82 mV over 30 samples.
     - Operating point of tig_bias with mismatch, 30 samples (outside CI); the span under mismatch is listed in signoff/pending (span_mismatch).
   * - V4
     - The dither stage cannot follow a code step within one 5 ns trigger period: the tap sits behind up to 320 kohm of string and the copy chain adds its own poles.
     - serious
     - The string is about 280 kohm in all and the local stacks are shorter. The chain still settles through four poles, so the input device and its replicas were made smaller and the mirror narrower, and the sequencer blanks eight triggers after a code change, the count that settles a one-code step to an eighth of a step in both ranges at the slow corner (X1).
     - ``benches/settle.sp`` (outside CI), figures ``settle.blanks_*`` at every corner; ``benches/dither.sp``, figures ``dither.step1_error_*_lsi`` and ``dither.step8_error_*_lsi`` at every corner.
   * - V5
     - At the slow corner the header stack leaves its NMOS sink only 0.26 V, and the fast line loses 4.9 % of its current.
     - moderate
     - Counted: the units are 4u/10u at 1 µA, and the unit rows hold at every corner with the line currents 5 % low at the slow corner.
     - ``benches/func.sp``, figures ``func.unit_*_ps`` at every corner.
   * - V6
     - Read literally, six fast units against four plus two slow units give the fine range equal line currents and no span.
     - minor
     - Every ratio is a count of identical units: 12 for the fast line, 9 (fine) and 5 (coarse) for the slow line.
     - ``benches/range.sp``, figures ``range.ratio_*``.
   * - W1
     - The two-stage flush driver recovers 0.085 mW of the 0.27 mW or more that the power row needs, so power still misses 0.6 mW at typ in both ranges, before the sequencer.
     - serious
     - Open. The flush fight was the part of the array's power that sizing could remove without touching the matching; the rest is line-node charge set by the stage mismatch row, and doc/power.md shows the row out of reach with this tile. Switches that cut the starved current during the flush and smaller flush devices were measured and not kept (doc/failures.md).
     - ``benches/power.sp``, figures ``power.fine_mw`` and ``power.coarse_mw`` at typ; ``make power-breakdown`` (outside CI). Listed in signoff/pending.
   * - W2
     - The saving was read in the fine range only, on a copy of the bench with one supply per block, so the coarse range and the sequencer clocked by the moved window were not checked.
     - moderate
     - Both ranges were read on the power bench, where the d_cosim sequencer is clocked by the fine core's window, and func was rerun at every corner.
     - ``benches/power.sp`` at typ, both ranges; ``benches/func.sp`` at every corner.
   * - W3
     - The NAND stage drives about 28 µm of inverter gate from 2 µm PMOS, and ti and dtb gain its load, so the flush is released late and the bus edge comes later in the window at the slow corner.
     - minor
     - The ti inverter was doubled and the NAND's PMOS on ti widened to 6u. The release edges of fl and flb were then kept as slow as the old NOR's, because sharp ones raised the stage spread along the loop. The bus edge follows the trigger by 0.41 ns at typ and 0.62 ns at the slow corner (0.28 and 0.42 ns with the old NOR), and the coarse k = 8 STOP edge at code 15 and 45 % duty leaves 0.60 ns before the enable closes at the slow corner, against the plan's 0.3 ns. The engage side through dtb was left as it was.
     - ``benches/window.sp`` (outside CI), figures ``window.trig_to_bus_ps`` and ``window.margin_ps`` at every corner; ``benches/func.sp`` at 45 % duty.
   * - W4
     - Sharp flush edges raise the core's peak supply current when the window closes, at the moment the selects and the code change.
     - minor
     - Reported, not mitigated: 13.0 mA at typ and 19.0 mA at the fast corner against 8.2 and 11.4 mA with the old NOR (ideal supply). Supply and ground resistance are not modelled yet.
     - ``benches/window.sp`` (outside CI), figure ``window.flush_peak_ma`` at every corner; the func rows at every corner.
   * - X1
     - Six blanks were set from the fine range. At the slow corner the coarse STOP stage at code 15 runs at a lower current, and at ss, 1.08 V and 105 C mobility falls as well, so six blanks would leave about a quarter of a step.
     - moderate
     - The count is taken from the worst of both ranges at every corner: eight blanks (coarse, slow). The ss, 1.08 V, 105 C crossing has not been run.
     - ``benches/settle.sp`` (outside CI), figures ``settle.blanks_fine`` and ``settle.blanks_coarse`` at typ, slow and fast; the crossing is listed in signoff/pending (corner_crossings).
   * - X2
     - A quarter-area input device and mirror raise each dither stage's current error from about 4 % to about 7 %, which moves the stage's whole delay, so the shortest interval loses margin against its five-sigma rule and the span sigma grows.
     - serious
     - The mirror keeps its 2 um length at half the width, so its current error stays about as it was, because the overdrive rises as the area falls; the input device and its replicas keep the quarter area. The shortest interval's spread and its parts are printed by the mismatch bench.
     - ``benches/mismatch.sp`` (30 samples), figures ``mismatch.short_*``; ``benches/func.sp``, figures ``func.shortest_*_ps`` at every corner. The span under mismatch is listed in signoff/pending (span_mismatch).
   * - X3
     - More blanks deepen the load-history error: the first fired trigger after a rest reads off the triggers that follow, and after the 64 blanks of a range change it might reach 1 to 2 ps.
     - moderate
     - Measured and not removed. The dither bench prints it from a run held at code 15 with the sequencer's blanks, and after 64 blanks it read 0.00 LSI (fine) and 0.01 LSI (coarse) at typ. Keeping the loop running on blank triggers with the outputs gated would remove it; the model is to carry it as a term.
     - ``benches/dither.sp``, figures ``dither.history_error_*_lsi`` at every corner; the 64-blank run outside CI (doc/failures.md). The model term comes with the model.
   * - X4
     - Steps of more than one code leave more than an eighth of a step after the blanks: the dither bench's eight-code step, a reset in the middle of a ramp (up to fifteen codes), and the func bench's jump between codes.
     - moderate
     - The eight-code step error is printed at every corner. Reset is to load the 64-blank count of a range change in the full sequencer. The func bench jumps from code 0 to 15 only for its window case, whose interval counts for pairs and not for INL.
     - ``benches/dither.sp``, figures ``dither.step8_error_*_lsi``; the reset count comes with the full sequencer and its logic bench.
   * - X5
     - The first-trigger errors were printed after 1, 2, 4 and 8 blanks, not at the count in use, and the DAC part and the history part were lumped together.
     - minor
     - The dither bench runs its step runs at the sequencer's count and prints the history part from a run without a step, so the DAC part is the difference.
     - ``benches/dither.sp``, figures ``dither.step1_error_*_lsi`` and ``dither.history_error_*_lsi``.
   * - X6
     - With more blanks per code, a ramp through sixteen codes at the sequencer's count makes the dither bench about twice as long.
     - minor
     - The dither bench now reads a settled curve, one short run per code from its operating point, and runs the sequencer's blanks only in its three step runs.
     - ``benches/dither.sp``; its CPU time is in the README.

Round three and the changed tile
--------------------------------

After the short tile was measured, the plan gained an edge stop at the tapped tile, a loop-like inject edge, tap offsets read at the bus and a power budget for every block. A reviewer with no part in the revision worked cases through the revised plan (Y1 to Y5). Before the tile was changed, a further reviewer who saw only the specification, the locked rows and the changed plan with its concrete tile change worked cases through it on the kit's models (Z1 to Z5).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Y1
     - A stop switch between vdd and the X2 header does not stop the edge: when the unstopped tile's X1 falls, the header's channel charge lifts the X2 output to about 1 V, and the edge runs the whole loop.
     - serious
     - The switch sits between the X2 header and the X2 pair, and an NMOS clamp holds the node between them at vss while the tile is stopped. Each tile's stop pin is tied to its tap_a select in tig_core.
     - ``benches/array.sp`` at every corner: the tap and stop move from tile 7 to 0 and from 0 to 1 between triggers, figures ``array.stop_peak_fast_v``, ``array.stop_peak_slow_v`` and ``array.x1_transitions_max``.
   * - Y2
     - The block power budgets of the first plan lay below the blocks' own fixed energy a period, so the core total could not reach 0.6 mW even with every block on budget.
     - serious
     - Budgets from each block's fixed energy (tig_array 0.20, tig_trigbuf 0.10, both tig_vcd 0.10, tig_bias 0.05, both tig_outbuf 0.04 mW), summing to 0.59 mW with the sequencer's 0.10 and no margin. The power testbench averages one whole rotation of 32 fired triggers.
     - ``benches/power.sp`` at typ, figures ``power.fine_mw`` and ``power.coarse_mw``; ``make power-breakdown`` prints each block beside its budget (outside CI, doc/power.md). The sequencer's own power comes with the flow and is listed in signoff/pending.
   * - Y3
     - Full X2 copies in every tile for the inject edge add about 1.0 pF to each bias line and take the range settling to about 255 ns at the fast corner; decoupling would spend the same margin.
     - serious
     - One X2 copy per line at the head of the array drives that line's inject bus, with its header on the line's own bias line and three line headers wide, within the 0.45 pF a line that the range row leaves. No decoupling was added.
     - ``benches/range.sp`` at the fast corner, both directions; the sweep without mismatch at typ and slow (outside CI, doc/failures.md).
   * - Y4
     - Moving the dither's code-step runs out of CI to save time would lose figures that the model takes from CI runs at every corner.
     - serious
     - The step runs are a bench of their own (dither_step) beside the curve runs, so neither sets CI's length alone. Records that neither bind a row nor feed the model (the breakdowns, the tap offset at the bus, the floor) are make targets.
     - The CI run's length, in the README: 43 minutes (ci_time in signoff/pending). signoff run starts only the benches that a row uses, so `make test` runs the dither_step bench at every corner with `signoff sim` after it.
   * - Y5
     - The INL budget left out its deterministic terms, and the OR tree hangs three, two, one and no stack nodes on the falling output for tiles 0 to 3, so even and odd tiles differ by about 0.5 ps (fine) and 2 ps (coarse) at the bus.
     - serious
     - Each NOR's PMOS stack is ordered 0, 1, 3, 2 and 4, 5, 7, 6 from vdd, so both parities average 1.5 nodes. The tap offset is read at the bus with one tap selected a trigger.
     - ``benches/tap_offset.sp`` (``make tap-offset``, outside CI), figures ``tap_offset.tap_offset_sigma_ps`` and ``tap_offset.tap_offset_parity_ps`` with and without mismatch (doc/mismatch.md).
   * - Z1
     - An X2 copy driving an inject bus has only the weak X2 footer to pull the bus down, so the bus falls about ten times slower than it rises, the injected tile's X1 fights the flush, and at a change of d the new tile's inject input charges high.
     - serious
     - Each copy has an unstarved 2u NMOS pull-down, since its falling edge carries no measurement. The bus falls below 0.1 vdd about 0.5 ns after the trigger's fall.
     - ``benches/func.sp`` at 55 % duty at every corner, figure ``func.bad_pairs``; the copies' share of the array power in ``make power-breakdown``.
   * - Z2
     - A stop switch sized for 40 mV at 400 µA is 37 to 80 µm wide, and its channel charge, which the pair dumps onto the X2 output, shortens the unit by 10 to 15 %; the fine unit at the fast corner had only 0.5 ps of margin.
     - serious
     - The switch is 6u/0.13u, the size at which the unit loses least, and one more 1 µA unit on the fast line's footer side restores the unit. The dither stage copies the switch, held on, so that its stage follows the line's.
     - ``benches/array.sp`` at every corner, figure ``array.unit_fine_ps``; ``benches/func.sp``, figures ``func.unit_*_ps``; ``benches/dither.sp``, figures ``dither.span_*_lsi``.
   * - Z3
     - The bias lines droop within one trigger as the stages switch, which bends the intervals by about 0.06 LSI in the reviewer's chain, and a shaped inject edge cannot remove it.
     - serious
     - Measured and not removed: 20 pF on each bias line (a diagnostic) took the interval bow from 0.115 to 0.054 LSI (fine) with a sharp inject edge, and decoupling of that size does not fit the range row.
     - The sweep without mismatch at typ and slow (outside CI, doc/failures.md); ``benches/range.sp``.
   * - Z4
     - The inject input of each X1 was one 1.6u/0.2u NMOS against two on the loop input, so the first stage pulled down through a different switch resistance than every later one.
     - serious
     - The inject input is two separate 1.6u/0.2u instances, as the loop input, and the dither stage's held-low inject input copies them.
     - The sweep without mismatch at typ and slow (outside CI): 0.147 to 0.086 LSI (fine) and 0.117 to 0.058 LSI (coarse) at typ with the shaped edge, and 0.056 and 0.013 LSI with the edge stop and the faster tap paths as well; listed in signoff/pending (injection_error).
   * - Z5
     - With the stop, the charge switched a trigger and so the load history of the bias lines depend on k.
     - moderate
     - Measured: the sweep without mismatch at typ read 0.154 (fine) and 0.076 LSI (coarse) with the stop and the old inject edge, against 0.147 and 0.117 without the stop.
     - ``benches/sweep.sp`` without mismatch (outside CI); ``benches/dither_step.sp``, figures ``dither_step.history_error_*_lsi``.
