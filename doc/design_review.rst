Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. Each finding below has its failing case, its severity, the fix taken, and the test or run that covers it. A second review of the plan added cases C1 to C6. Where a test comes in later work, the row says so.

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
     - Small tig_vcd footers (2.25u/0.25u) and blank triggers after each code change.
     - ``benches/dither.sp``, figures ``step1_error_*_lsi`` and ``step8_error_*_lsi``.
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
