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

The short tile and its taps read 0.95 mW (fine) at typical without the sequencer. A copy of the power bench with each block of the fine core on a supply of its own (200 MHz, 50 ns window, the same sequencer drive) splits it as follows: tig_array 0.51 mW, tig_trigbuf 0.18 mW, the two tig_vcd stages 0.14 mW, tig_bias 0.08 mW, the output buffers 0.04 mW and tig_dac nothing. The array's share is the charge of the sixteen line stages, each switched and flushed once a fired trigger because the edge runs the whole loop whatever the tap, with the sense gates, flush devices and link wire on every node; the trigger buffer's share is the flush nets and the window delay, which switch on every trigger. Reaching 0.6 mW needs lighter line nodes (smaller sense gates and flush devices) and a lighter flush net, which changes the tile's matching and its floor; it is not done yet.

## Flush fight while the flush nets slew

With the tile sized, the flush phase took about two thirds of the array's energy a trigger. fl came from one NOR gate with two 8u PMOS in series and rose over 0.33 ns (10 to 90 %, typ), and flb followed through a 3u NMOS. While both slewed, each of the 32 line nodes had its flush device half on against a starved driver at about 400 µA, and the array drew up to 7.7 mA for a quarter of a nanosecond. fl is now a NAND of the complements (trig or dt) followed by an inverter whose PMOS is wide, and flb an inverter with a wide NMOS, so both engage edges take about 0.1 ns at typ. Power at typ fell from 0.952 to 0.859 mW (fine) and from 0.930 to 0.846 mW (coarse) on the power bench (CI runs of 9903d77 and 9f128aa), with the array at 0.39 mW against 0.51 and the trigger buffer at 0.21 against 0.19 (power-breakdown bench, fine).

The first cut drove the release edges as hard as the engage edges. Without mismatch, the mismatch bench then read a tile-to-tile spread of 0.99 ps (fast line) and 1.20 ps (slow line, fine) against 0.88 and 1.04 ps before, a systematic spread along the loop that came with the faster release. With mismatch, the CI run of that cut (fb71962) read a fine stage mismatch of 0.134 and a sweep INL of 0.255 LSI in its first sample, over the 0.25 limit. The release edges are now as slow as the old NOR's, which brings the spread back to 0.86 and 1.03 ps. The final netlist draws the same samples as that cut and reads 0.136 and 0.248 LSI (CI run of 9f128aa), so most of the rise against the earlier 0.126 and 0.190 comes with the new draws, and the sweep row now has almost no margin. The release takes three gates instead of one, so the bus edge comes 0.41 ns after trig at typ and 0.62 ns at the slow corner, against 0.28 and 0.42 ns before, and the coarse k = 8 STOP edge at code 15 and 45 % duty leaves 0.60 ns before the enable closes at the slow corner, against 0.79 ns (window bench, outside CI). The peak supply current of the core during the flush rose from 8 to 13 mA at typ and from 11 to 19 mA at the fast corner.

Any change in the number or order of devices draws new mismatch samples, because the kit's Gaussian draws follow the netlist. Two netlists' sample figures therefore differ by sampling as well as by design, and the mismatch bench without mismatch (`signoff sim signoff/tig.toml mismatch --samples 0`) shows the design's own part.

Two other changes aimed at the same fight were measured and not kept. Flush devices of 3u and 1.5u (against 4.5u and 2u) saved a further 0.02 mW but carry only about twice the starved current, below the four times of the plan. A switch in series with each line's starving device, off while the flush is on, ended the fight, but its gate load on fl and flb cost more than it saved (0.873 mW in all), and its resistance took the fine unit from 9.2 to 6.1 ps at typ and 4.7 ps at the fast corner (array bench).

## Unit from the floor-bench slope

The slow-line ratios set from the bare floor chain gave a 16 ps fine unit and about 200 ps coarse unit on the array. The array's wire and bus loads raise the current-controlled part of the delay. The fix was to take the slope from the array itself (about 47 ps times I_fast / I_slow - 1) and resize the slow-line diodes.

## Tap path offset from minimum tap buffers

With a 0.3u/0.6u first tap stage driven by a starved edge, the tap path offset varied by about 7 ps sigma from tile to tile, a parity error of about 0.4 LSI in the fine range. The first stage sees a slow edge, so its threshold mismatch becomes time directly. The first stage and its dummy were enlarged to 1u/2u, which brought the offset sigma to about 3 ps. That is still far above the 0.45 ps of the plan, and the parity error remains the largest term in the fine INL after DDEM.

## Stage mismatch of the long stage

The first tile's fine stage difference varied by 0.53 of the unit (30 samples, mismatch bench) against 0.15. Three attempts resized the switches of the same 207 ps stage: minimum switches and tap buffers (about 0.5), switches of 1u/0.13u and 2u/0.13u at 1.5 times the line current with 1u/2u tap buffers (0.467, 0.534 with the loop gates that opened while flushing), and switches of 4u/0.3u and 3u/0.13u at twice the line current (sigma stayed at 6.2 ps while the stage slowed to 320 ps). A breakdown by device group then showed the cause, which none of the attempts removed: every timing error of a stage scales with its length, and the long stage held a transmission gate in series, a dummy gate and a tap buffer beside the switches. The fix is the short tile (doc/tile.md): two starved gates and nothing in series, switches in separate instances sized against the node capacitance, and taps that switch only in the selected tile.

## Operating point failures on mismatch draws

On about one mismatch draw in fifteen the operating point failed (gmin and source stepping, then the default transient operating point with 100 ns steps). A `.nodeset` on the bias nodes made other draws fail instead. The fix is a transient operating point in 1 ns steps over 1 us (`optran 1 1 1 1n 1u 0` in the simulator start-up lines of signoff/tig.toml).

## Stimulus counted without the reset blanks

The first func and sweep stimulus assumed one blank trigger after reset. The sequencer blanks two (its blank count loads at reset), so every code change reached it one trigger early and the extra triggers ran at the wrong codes: k = 8 at code 0 instead of 15 in func, and one k = 1 trigger at code 8 in sweep. The code changes were moved one period later. The sweep post script caught the error, because it requires each (k, d) exactly once at the common code; the func post script checks only that each k appears once at the common code, so the misplaced func extras were found by reading the trace.

## Bench simulation cost

A single core took 4.5 s of CPU for each nanosecond with a 10 ps step and reltol 1e-4, and a 50 ps step moved a 118 ps interval by 3 ps. The step cap, not the tolerance, sets the accuracy: a 10 ps cap with reltol 1e-3 and trapezoidal integration stays within 0.03 ps of a 1 ps reference at 2.7 s of CPU a nanosecond. The benches use that setting, and the power and range benches, which need no sub-picosecond edges, use longer steps.

## Wide single-finger devices mis-modelled

A starved header drawn as one 24 µm finger carried less current than a 12 µm one at the same bias (58 µA against 69 µA at 0.6 V of gate drive, L = 0.35 µm, typ), so the line current fell far below its design value and the slow-corner unit read 1.85 times the typical one on a ten-tile sizing chain. The kit's PSP model misbehaves for a single finger above about 20 µm. Every wide device is now split into fingers (ng) or separate instances, and the same header in four fingers carries 15 times the current of a 1.5 µm device, as its width says.

## Flush weaker than the starved drivers

The first short tile had flush devices of 1.2u (PMOS) and 0.6u (NMOS) against starved drivers of about 400 µA. Neither could win, so every stage stayed in a fight for the whole closed window, and a ten-tile sizing chain drew 1.03 mA at 200 MHz instead of 0.54 mA. The flush devices now carry about four times the starved current (4.5u PMOS on the X1 node, 1.8u NMOS on the X2 node), and the fight ends within one transition.

## Line power against switch area

With 2.4u/0.26u X1 switches and 3.6u/0.2u X2 switches the stage-difference sigma was 11 % of the unit, but the line nodes reached about 40 fF and a ten-tile chain drew 0.54 mA, which would put the lines alone near 0.45 mW. Halving the X1 switch area and taking two thirds of the X2 switch area (1.6u/0.2u and 2.4u/0.2u) kept the same line current and cut the chain to 0.38 mA, at a stage-difference sigma of about 12 % of the unit. Further halving (1.2u/0.2u and 1.8u/0.2u at 225 µA) saved only 0.08 mA more and raised the sigma to 14 %.

## Trigger bus driven at the operating point

The trigger buffer of the first cut held the trigger bus high while the window was closed, so the injecting tile fired at the operating point and the floor bench found no edge. The rewritten buffer gates the bus with the trigger, fire and the flb net itself, so the bus is low while the window is closed and cannot rise before the flush devices are off.

## Slow trigger to bus at the slow corner

The bus edge followed the trigger by 0.58 to 0.63 ns at the slow corner, through flb, a three-input NAND and a weak driver. The flush is now a NOR of the trigger and its delayed copy, trig AND fire is computed ahead of the bus gate, and the bus gate has two inputs; the latency is 0.33 ns.

## Dither outputs high when the next window opened

At the slow corner and 55 % duty, the tap, the bus and the dither stages had not returned from the previous edge when the output enable rose with the next trigger, about 1.2 ns after the flush began. The enable now opens through a starved delay after the bus edge of a fired trigger and closes with the window.

## Output buffer offset

The first output buffer took 197 ps with an offset sigma of 4.1 ps between its two copies: a 0.5u input NMOS and a 1.5u/3u driver switched on slow edges. Its input now repeats a line X1 input (two split NMOS) and a single split driver follows; the offset sigma is 0.91 ps at typ.

## Tap offset through per-tile buffers on a shared bus

The first short tile tapped each line through a NOR, two inverters and a transmission gate onto a bus shared by the eight tiles. The path took about 270 ps, and the drive mismatch of each tile's inverters and gate over the slow bus edge gave a tap offset sigma of 3.5 ps at typ and 4.7 ps at the slow corner (eight samples of a single tap, sizing chain). Wider inverters and gates did not help, because they loaded the shared bus as much as they drove it. The taps are now a PMOS sense gate per tile with nothing opposing it and an OR tree per line in the array, so the per-tile devices drive only light loads; the tile-to-tile sigma of the sense gate alone fell to about 0.9 ps on the sizing chain.

## Jitter over the stretch row

The jitter estimate from .noise reads 1.26 ps at typ against the 1 ps stretch row. The devices alone give 0.65 ps; the rest is the noise of the bias lines, which is slow, shared by every tile of a line, and so adds in amplitude along the line. Filtering the bias lines in tig_bias would remove most of it; it is not built yet.

## Unit outside its limits at the slow and fast corners

The whole core read a fine unit of 9.72 ps at typ, 13.05 ps at the slow corner and 6.95 ps at the fast one, and a coarse unit of 26.9 ps at the fast corner. tig_bias took the line biases from long-channel diodes (PMOS at L = 10 µm, NMOS stacks of 2 µm devices), and a starving device at L = 0.35 or 0.7 µm does not mirror a long diode alike at every corner: the line currents fell by 12 % at the slow corner and rose by 11 % at the fast one, and the fast-to-slow current ratio moved by 1.4 %, on top of the stage's own +13 % and -16 %. The diodes are now stacks of sixteen devices of the starving device's own type and length (11.2u/0.35u PMOS for the headers, 6u/0.7u NMOS for the footers). A stack keeps the short device's threshold and length error, and its sixteen devices in series give the area the ratio needs. The line currents now move by -5 % and +2 % over the corners, the unit reads 9.21, 11.02 and 7.58 ps (fine) and 40.9, 47.1 and 33.7 ps (coarse) at typ, slow and fast (func bench), and every unit row is met.

## Mirror ratio set by unit widths

With the stacks in place, the slow-to-fast current ratio still read 2.5 % (fine) and 3.2 % (coarse) under the design value, because the slow line's mirror units were narrower (3.07 µm against 4 µm) and a narrow unit carries less current per micron. Every mirror unit is now the same 4u/10u device, and each ratio is a count of units: the fast line has 12, the slow line 9 in the fine range and 5 in the coarse range. The footer side now meets its ratio to 0.1 %; the header side reads 1 % to 3 % high from the output conductance of the units at the different drain voltages of the two lines, which is the same at every corner.

## Range settling through the shared reference

The slow line settled to 1 % of its new current 205 to 224 ns after a range change. Switching the two range units off at their drains kicked the reference node through their gate-drain capacitance, and every mirror of tig_bias, the fast line's too, followed the reference back over about 200 ns; the footer diodes also settled in series behind the header diodes. The range units are now steered into a dump diode and never switched off, and the footer side has its own PMOS units from the reference, in parallel with the header side, so each bias line settles through one diode. The range bench now reads 116, 110 and 149 ns (to coarse) and 93, 84 and 117 ns (to fine) at typ, slow and fast, and the fast line stays within 0.3 %.

## Dither span below one unit

The first dither stages copied a line stage but took their bias through a chain of other lengths (a 1u/1u input, a degenerated 2u mirror, 2u diodes) from replica diodes that were stacks of 2u devices, so the span read 0.85 of a unit at typ and moved from 0.79 to 1.03 over the corners (fine). The chain is now built from the line's own devices: an input device matched to eight replicas at each string end, an NMOS mirror that returns a set share of the line current, and short stacks of the line's header and footer devices. An operating-point copy of the chain shows that the vcd current still drifts against the line current over the corners, because the mirror's output and the input device sit at other drain voltages than the diodes they copy, and a longer mirror that cures it settles too slowly after a code step. The share is therefore set from the span: 0.77 of the line current in the fine range and 0.67 in the coarse range, where one of eight mirror units is steered away by the range pin. The string was also made four times lower in resistance so that its tap settles within a trigger period, which loads the replica ends and takes about 7 % off the span.

## Coarse dither falling at the slow corner

With the coarse share of 0.67, the coarse dither curve fell at the slow corner: the STOP interval went from 305 ps at code 0 to 280 ps at code 15, and the unit read in the same run was 53.5 ps against 47.1 ps in func (dither bench, coarse range alone). The operating point of the chain puts the STOP stage about 20 % below the slow line's coarse current at code 15 there, which was taken for the cause. With the two-stage flush driver, whose engage edges take about 0.1 ns, the coarse curve follows the tap at the slow corner again (span 1.03) and every dither row is met at every corner (CI run of 9f128aa), with nothing in the dither chain changed, so the chain's current was not the cause. Whether the slow flush disturbed the dither stages through the bias lines during the fight or through their reset, which follows the flushed tap outputs, was not separated. The coarse curve's least step read only 0.0001 LSI at the slow and fast corners, which came from the bench (see Dither curve read on its own settling lag).

## First fired trigger after a code step

After four blank triggers the first fired trigger at a new code read 0.03 to 0.05 LSI short of the triggers that followed it after a one-code step, at every corner (dither bench, CI run of 9f128aa), and copies of that bench with 1, 2 and 8 blanks read -0.068, -0.049 and -0.019 LSI (fine, typ). A bench of tig_bias, tig_dac and both dither stages alone, each stage's input pulsed every 5 ns (`benches/settle.sp`), showed the cause. Each local chain settles through four poles in series: the tap on the input gate, the input mirror node (113 fF on 20 uS, 5.7 ns), the header diode node and the footer diode node. A one-code step from 14 to 15 still left 0.82 of the step after two blanks at typ, and needed ten blanks at the slow corner to settle to an eighth. The STOP stage at code 15 runs at the slow end of the string and settles slowest, and the coarse range is slower than the fine.

| Change, each on the committed chain | Blanks to 1/8 of a step, slow, fine and coarse | Span at fast, fine and coarse (LSI) |
|---|---|---|
| none | more than 10 | 0.935, 0.884 |
| input mirror at L = 1 um, same W/L | more than 10 (coarse) | 0.851, 0.803 |
| input device and replicas at 0.7u/1.4u | 7, 8 | 0.929, 0.876 |
| both of the above | 6, 7 | 0.843, 0.798 |
| input device and replicas at 0.7u/1.4u, mirror units half as wide at L = 2 um, the eighth unit 0.6u (kept) | 7, 8 | 0.950, 0.931 |

The shorter mirror settled fastest but pulled the span at the fast corner below 0.8 in the coarse range, so the mirror keeps its 2 um length at half the width, which leaves its current matching about where it was because the overdrive rises as the area falls. With the narrower mirror the fine span read 1.190 at the slow corner, so the eighth unit, which only the fine range uses, was widened to 0.6u to centre it. A four-device footer stack in place of eight and a doubled footer current were also tried at typ: the shorter stack moved the span by 4 % for little gain, and the doubled current did not shorten the settling, so neither was kept. The sequencer now blanks eight triggers after each code change (settle bench, `blanks_*` figures at every corner, outside CI). The blank count of two before this assumed a 2 ns chain.

## Dither curve read on its own settling lag

The old dither bench ramped the code with blank triggers and read each code's first fired trigger. Code 0 had settled since the start of the run, while every later code was read while still lagging, so the first step of the curve lost the lag that the other steps carried along. That lag made the coarse curve's least step 0.0001 LSI at the slow and fast corners (CI run of 9f128aa). The dither bench now reads a settled curve, one run per code from its operating point, and reads the first-trigger errors from separate step runs at the sequencer's blank count. The curve's least step is then 0.055 to 0.072 LSI at every corner (dither bench, outside CI, on the committed netlists).

## Load history of the line bias

With the code held, the first fired trigger after n blank triggers read 0.05, 0.08, 0.15 and 0.24 ps shorter than one after fired triggers (1, 2, 4 and 8 blanks, fine, typ, before the chain was resized), and the interval then rose by about 0.03 ps a trigger while triggers fired. Held at one (k, d) and fired every 4 ns from rest, the interval creeps up by 0.4 ps (fine) and 1.5 ps (coarse) with a time constant of 25 to 40 ns (typ). Firing loads the line bias, and the bias lines recover through the mirrors. The dither bench prints this part as `history_error_*`, from a run held at code 15 with the sequencer's blanks; after 64 blanks, as after a range change, it read 0.00 LSI (fine) and 0.01 LSI (coarse) at typ. Not fixed: keeping the loop running on blank triggers with the outputs gated, or stiffer bias lines, would remove it.

## Sweep INL carried by an unsettled dither

The sweep stepped the code from 0 to 8 two blanks before its rotation, and with the slow local chains its first fired triggers at code 8 still carried that step's settling. With the code held from reset instead, on the same netlists and mismatch draws, the fine INL after DDEM of the 32-trigger rotation reads 0.34 and 0.32 LSI against 0.21 and 0.20 with the code step, both reduced the same way (typ, 2 samples, outside CI; the bench's own script read 0.25 and 0.23 with the step), so the earlier figures were met only through that lag. Without mismatch the sweep reads 0.15 LSI (fine) and 0.12 LSI (coarse): every interval from k = 2 to 7 lies above the line through k = 1 and k = 8, because the stage delay settles over the first stages after the injection, and DDEM cannot average that since it is the same at every tap position. Mismatch adds about 0.15 LSI, with a pattern that favours even k, whose taps are on odd tiles, and a breakdown by device group puts nearly all of it in the tap paths (doc/mismatch.md). The sweep now starts its rotation from reset at a settled code in the product's order (k innermost), and sweep_inl_fine is listed as not met.

## Larger time steps to shorten the benches

The whole-core benches run with a 10 ps maximum step. Letting ngspice choose longer steps between edges shortened func from 18 to 11.5 minutes at typ, but moved the fine INL from 0.10 to 0.15 LSI, and on the array bench a 50 ps step read a unit of 7.7 ps against 9.2 ps; the step control does not place enough points on the starved edges. On the dither bench, a 20 ps or 50 ps cap with trtol = 1 moved every interval by 0.4 to 0.8 ps and scattered the dither steps by up to 0.15 ps, and trtol = 1 at the 10 ps cap cost as much as the default. The benches keep the 10 ps step.

## Mismatch bench too long for CI

Timing each tile in a run of its own, injected from the tile before it, took nine transients a range and about 2.5 minutes of one core a sample, so the 30-sample rows alone needed about 75 core-minutes. With the OR trees every tap can be selected at once, so the bench now times every tile in two loop runs a range, reading each tile's tap path at its own tap output. The cost is a systematic part in the tile-to-tile figures, because each tile is timed at a different distance from the injection.

## Unit lost to the edge-stop switch

The first edge stop, a 6u switch between each X2 header and its pair, took the fine unit from 9.23 to 8.06 ps at typ and to 6.53 ps at the fast corner, below the 7 ps limit (array testbench). The pair dumps the switch's channel charge onto the X2 output when X1 falls, and the switch drops the pair's source, so a smaller share of the X2 edge follows the header current. Wider switches lose more (7.79 ps at 10u, 7.58 ps at 16u) and narrower ones no less (8.09 ps at 3u), and the loss is the same with every stop held off. The header is already out of saturation when the X2 output crosses mid-rail, so no switch size avoids it. The fix is one more 1 µA unit on the fast line's footer side of tig_bias (13 against 12 on its header side), which gives 9.36, 11.33 and 7.61 ps at typ, slow and fast. Taking a unit off the slow line instead gave 11.04 ps at typ and would take the slow corner over 13 ps.

## Tap offset read with rounded crossings

The first tap-offset testbench read its crossings with `meas tran ... when`, whose printed results carry about seven digits, which is 10 fs at 40 ns and larger than the spread it was to read without mismatch. The testbench now measures each path with `trig ... targ ...` so that only the difference is printed.

## Injection error of the first stages

Without mismatch the sweep read 0.147 LSI (fine) and 0.117 LSI (coarse) at typ, because the intervals of k = 2 to 7 lay above the line through k = 1 and k = 8. A testbench of tig_array alone with its drivers, firing k = 1 to 8 from tile 0 in the sweep's order, read 0.135 and 0.119 LSI on the buses and tracked the sweep. Three causes were separated on it. The inject input of each X1 was one 1.6u/0.2u NMOS against two on the loop input, so the first stage pulled down through another switch resistance: two separate instances, as on the loop input, took the figure to 0.115 and 0.088 LSI. The inject edge came from the trigger bus through a transmission gate, sharper than a loop edge and the same for both lines: one X2 copy per line, with its header three line headers wide on that line's own bias line and an unstarved pull-down, took it to 0.073 and 0.065 LSI (a copy six headers wide gave 0.068 and 0.062 LSI and would exceed the bias line's capacitance budget). The bias lines droop within one trigger: with 20 pF on each bias line, a diagnostic that the range row does not allow, the two-switch tile with the sharp edge read 0.054 LSI in both ranges. The sweep without mismatch then read 0.086 (fine) and 0.058 LSI (coarse) at typ, against the plan's 0.02 LSI, before the edge stop was added. The rest is the droop and a stage delay that still falls by about 1.8 ps along the fast line from the first stage to the sixth with 20 pF on the bias lines and with either edge, whose cause is not known. With the edge stop and the faster tap paths as well, the sweep without mismatch reads 0.056 (fine) and 0.013 LSI (coarse) at typ and 0.064 LSI (fine) at the slow corner (revision 168162b, outside CI), still over the plan's 0.02 LSI.

The shaped edge costs power and time. The two copies and their buses switch about 0.3 pF more a trigger, so the array drew about 0.10 mW more and the trigger buffer 0.02 mW less (power breakdown, typ, fine). The copy delays every interval by 0.18 to 0.26 ns, so the coarse k = 8 STOP edge at code 15 and 45 % duty leaves only 0.20 ns before the enable closes at the slow corner (window testbench), against the plan's 0.3 ns. In the sweep testbench at 250 MHz, whose trigger is high for only 1.95 ns, the coarse k = 8 STOP edge then comes after the window's close at the slow corner, and the sweep without mismatch read 0.199 LSI (coarse) there, and 5 bad pairs on the final netlists. The sweep row is judged at typ, where the window holds, and the product's trigger is high for at least 2.25 ns.

## Dither chain current against the blank count

Each dither stage's local chain was cut from about 40 µA in both stages to 12 µA to meet the dither stages' power budget (0.138 to 0.104 mW). A one-code step then needed 11 (fine) and 13 (coarse) blanks to settle to an eighth of a step at the slow corner, against the sequencer's eight, and 24 µA still needed 8 and 10 (settle testbench). The chain is back at its full current, which needs 6 and 8 blanks, and the mirror's diode on the input node was widened from 0.65u to 0.7u, which centres the span with the line's stop switches (0.84 and 0.88 at the fast corner, 1.05 and 1.15 at the slow corner).

## Dither span off after the edge stop

With the stop switches in the line's X2 and not in the dither stage, the coarse span read 1.257 at the slow corner, over the 1.2 limit, and with the quarter-current chain the span read 0.78 (fine) and 0.76 (coarse) at the fast corner, under 0.8. The dither stage is a copy of a line stage, and the switch's charge sets how much of the X2 edge follows the header current, so the copy's X2 and its copy of the previous X2 now hold the switch on and the clamp off, and its held-low inject input and its tap input copy the tile's.

## Code-step runs left out of CI

The dither testbench's three step runs a range were moved into a testbench of their own, dither_step, so that they run beside the curve runs and neither sets CI's length. signoff run starts only the testbenches that a row uses, and no row uses the step figures, so the CI run of 279ca6c ran the curve runs and not the step runs ("not run, as no row uses them"). `make test` now runs dither_step at every corner with `signoff sim` after the sign-off runs, so the step figures are made in CI again; the model's command bench is to take these runs in at every corner and sample.

## Fine dither span at fast, cold and high supply

The dither testbench at ff, 1.32 V and -20 C (`signoff sim signoff/tig.toml dither --corner fast --at temp=-20`, schematic, outside CI) reads a fine span of 0.795 against the 0.8 minimum, and 0.821 in the coarse range. At the fast corner (105 C) the same testbench reads 0.848 and 0.861 (CI run of 279ca6c). On fast transistors the unit rises at cold, to 9.99 ps in that run against 7.79 ps in func at the fast corner, while the dither stage's delay range rises less, so the span falls. CI runs typ, slow and fast alone, so no CI run showed it. It is not fixed. The crossing is listed under corner_crossings in signoff/pending, and the README gives the fine span as met at typ, slow and fast only.

## Range settling read on the footer side alone

The range testbench reads its settling times from the footer copies of the two lines, and its header copies enter only the line current ratio. Each line's current is set on both sides, and the X2 header sets the rising edge of X2, half of every stage. A copy of the range deck that writes the header copies in place of the footer copies, read with the same rule (outside CI, schematic), settles 165 ns (typ) and 175 ns (fast) after the step to coarse and 132 and 142 ns after the step to fine, against 123, 148, 94 and 116 ns on the footer side. With the record lengthened from 260 to 600 ns, so that the final value has itself settled, the header side reads 177 and 193 ns to coarse and 135 and 146 ns to fine. The row is met, but the margin at the fast corner is about 7 ns rather than the 52 ns that the footer figure suggests. The testbench is not changed, and the README and doc/power.md state that its figures are of the footer currents.
