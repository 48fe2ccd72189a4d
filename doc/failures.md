# Design failures

Each note gives what failed, its cause and the fix. Figures are from the schematic at the typical corner unless a note says otherwise.

## Stage floor three times the plan

The first tile, with minimum switches, measured 140 ps a stage with its starving gates at the rails, against the 50 to 70 ps of the plan. The cause is the stage itself: two stacked inverters, a transmission gate in series and the tap and dummy loads, with slow starved edges at every gate input. Current barely moved the delay (t is about 140 + 24/I ps, with I in multiples of 120 uA). The fix was to measure the floor first and set the slow-line ratios from the measured delay slope on the array. The fast line still runs at only 1.2 times its floor (doc/floor.md), so the floor is not fixed, only accounted for.

## Measurement window closed before the coarse STOP edge

With the output enables and the flush tied to the trigger's fall, the first full core put the fine k = 8 STOP edge 2.65 ns after the trigger, past a 45 % high time. The path holds 7.5 stages plus 1.1 ns of trigger buffer, tap buffer, bus, tig_vcd and output buffer. The fix is a window that opens with the trigger and closes about 1.2 ns after its fall, through a delay line of four inverters starved from the fast-line bias so that it tracks the loop. Flush, output enables and the sequencer clock all follow the window.

## Flush fighting the loop at 55 % duty

With the loop gates driven by the inject select alone, a fine-range trigger at 55 % duty produced two STOP edges. When the window closed, the weak flush device on each X2 input fought the X1 output, which still held the last edge through the closed loop gate, so only the injecting tile was reset at once and the rest waited for the reset edge to travel round the loop (about 1.7 ns, against 1.05 ns of closed window). The fix opens every loop gate while the window is closed (a NAND of the inject complement and the window in each tile), so that the flush sets every X2 input without a fight.

## Dither span of 1.44 units

With the string covering 15/16 of the replica difference, the span read 1.44 and 1.46 units at typical. A tig_vcd falling transition carries about 0.72 of the unit on the array rather than the half that equal loads would give. End legs of 3.5 segments outside the half segments scale the tap range to 15/23 of the replica difference, which brought the span to 1.02 and 1.03 at typical. At the fast corner it still reads 1.30, so the share moves with the corner.

## Power over the limit

The first power run read 0.70 mW (fine) and 0.68 mW (coarse) at typical without the sequencer, against 0.6 mW. All sixteen tap buffers and sixteen dummy gates switch on slow starved edges every trigger, and their crowbar current adds to the line power. The planned fix gates the tap buffers by their tap select (a NAND first stage, whose dummy holds its other input low), so that only the tapped tile's buffer switches. It is not built yet.

## Unit from the floor-bench slope

The slow-line ratios set from the bare floor chain gave a 16 ps fine unit and about 200 ps coarse unit on the array. The array's wire and bus loads raise the current-controlled part of the delay. The fix was to take the slope from the array itself (about 47 ps times I_fast / I_slow - 1) and resize the slow-line diodes.

## Tap path offset from minimum tap buffers

With a 0.3u/0.6u first tap stage driven by a starved edge, the tap path offset varied by about 7 ps sigma from tile to tile, a parity error of about 0.4 LSI in the fine range. The first stage sees a slow edge, so its threshold mismatch becomes time directly. The first stage and its dummy were enlarged to 1u/2u, which brought the offset sigma to about 3 ps. That is still far above the 0.45 ps of the plan, and the parity error remains the largest term in the fine INL after DDEM.

## Stage mismatch in the fine range out of reach

The stage difference sigma over its mean in the fine range came out at about 0.5 with minimum switches and 0.47 with wider short switches and larger tap buffers (30 samples each, mismatch bench). With the switches doubled in area at L = 0.3 um and twice the line current, the absolute sigma stayed at 6.2 ps while the stage slowed from 225 to 320 ps. The switch threshold mismatch turns into time through the slow starved edge, so a stage varies by about sigma_Vt / (vdd/2) of its delay whatever the sizing, and a 10 ps unit is 1/22 of a 225 ps stage. The three attempts are recorded in signoff/pending. The coarse range meets the row.

## Operating point failures on mismatch draws

On about one mismatch draw in fifteen the operating point failed (gmin and source stepping, then the default transient operating point with 100 ns steps). A `.nodeset` on the bias nodes made other draws fail instead. The fix is a transient operating point in 1 ns steps over 1 us (`optran 1 1 1 1n 1u 0` in the simulator start-up lines of signoff/tig.toml).

## Stimulus counted without the reset blanks

The first func and sweep stimulus assumed one blank trigger after reset. The sequencer blanks two (its blank count loads at reset), so every code change reached it one trigger early and the extra triggers ran at the wrong codes: k = 8 at code 0 instead of 15 in func, and one k = 1 trigger at code 8 in sweep. The code changes were moved one period later. The sweep post script caught the error, because it requires each (k, d) exactly once at the common code; the func post script checks only that each k appears once at the common code, so the misplaced func extras were found by reading the trace.

## Bench simulation cost

A single core took 4.5 s of CPU for each nanosecond with a 10 ps step and reltol 1e-4, and a 50 ps step moved a 118 ps interval by 3 ps. The step cap, not the tolerance, sets the accuracy: a 10 ps cap with reltol 1e-3 and trapezoidal integration stays within 0.03 ps of a 1 ps reference at 2.7 s of CPU a nanosecond. The benches use that setting, and the power and range benches, which need no sub-picosecond edges, use longer steps.
