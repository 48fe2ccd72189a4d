# Stage mismatch

The Vernier unit is the difference between the slow and the fast stage delay of a tile, so a random error in either line stage moves the unit of every interval that holds the tile. The specification limits the raw stage mismatch before DDEM to 15 % of the unit in each range. The figure is the sigma of one stage's delay difference over its mean, from a fixed-seed run of 30 samples on the schematic. The stage taken is tile 4, one value a sample, so an error of the bias mirror that moves every stage of a sample alike counts in it.

## Testbench

The mismatch testbench (`benches/mismatch.sp`) contains tig_trigbuf, tig_bias, tig_array, tig_dac at code 0, a dither stage on each bus and an output buffer behind each dither stage, each buffer loaded by a dfrbp clock pin and 20 fF. Every pin is driven through 1 kohm, and the trigger has 50 ps edges through 200 ohm. Each range makes nine transient runs of one trigger each, and the sample's mismatch draw holds for all of them.

| Run | Injected at | Taps selected at | Measures |
| --- | --- | --- | --- |
| short | tile 0 | tile 0 | the parts of the shortest interval (k = 1, d = 0, code 0) |
| tile t, for t = 0 to 7 | the tile before tile t | tile t | both line stages and both tap paths of tile t |

Only one tile's taps are selected in a run. A selected tap drives its bus through its own transmission gate, so with several taps selected the taps that have switched fight those that have not, and each tap path is then set by its place in the loop more than by its devices. The tap path is taken from the X1 node to the bus crossing, so it holds the tap's gate and the bus load.

Each tile is injected from the tile before it, so that every stage is timed one stage after the injection with the same input edge. With a single injection at tile 0, each stage would be timed at a different distance from the injection, after a different number of edges had disturbed the line bias, and the stage that drives the already switched injection tile would see another load. Both effects are systematic and would enter the tile-to-tile figure. With mismatch off (the none group below), every tile-to-tile figure of this testbench reads zero.

The short run lasts 2.5 ns. Each tile run ends one slow stage and 100 ps after the STOP bus edge of the short run. A sample takes about two and a half minutes of one core, so the 30-sample rows take about 75 core-minutes. The figures are defined in the TIG measurement library, section Mismatch runs.

## Results

The figures below come from the schematic at the typical corner, made with `signoff sim signoff/tig.toml mismatch --corner typ -j 2` (30 samples). Sigmas are taken over the samples, except that the tile-to-tile, line stage and tap offset sigmas are spreads within each sample, pooled as the root mean square over the samples.

| Figure | Fine | Coarse |
| --- | --- | --- |
| sigma over mean of tile 4's stage difference (locked row, at most 0.15) | 0.266, missed | 0.096, met |
| mean of tile 4's stage difference | 10.25 ps | 38.41 ps |
| sigma of tile 4's stage difference | 2.73 ps | 3.67 ps |
| sigma of the sample's mean stage difference | 2.28 ps | 3.19 ps |
| tile-to-tile sigma of the stage difference | 1.10 ps | 1.31 ps |
| fast line stage sigma | 0.78 ps | 0.78 ps |
| slow line stage sigma | 0.82 ps | 1.09 ps |
| tap offset sigma | 4.45 ps | 4.43 ps |
| sigma of the tap parity | 3.28 ps | 3.28 ps |
| shortest interval, sigma of the line part | 1.21 ps | 1.40 ps |
| shortest interval, sigma of the tap part | 4.68 ps | 4.86 ps |
| shortest interval, sigma of the output buffer part | 4.45 ps | 4.73 ps |

The fine row is missed. The part common to every stage of a sample (2.28 ps, 0.22 of the unit) is twice the tile-to-tile part (1.10 ps, 0.11 of the unit), and the breakdown below places it in tig_bias. The tap offset is about ten times the 0.45 ps that the INL budget allows. Together with the output buffers, the parts of the shortest interval seen here come to about 6.6 ps in the fine range at typical, against the 2 ps for which the STOP offset was sized.

## Breakdown by device group

`make mismatch-breakdown` runs the testbench on copies of the netlists under build/breakdown/GROUP, in which mm_ok=0 is set on every kit device outside one group. Each copy holds the configuration and the locked limits beside the netlists, and circuits/ is left unchanged. The default is 8 samples, and `BREAKDOWN_SAMPLES=N` sets another count. The none group always runs 2 samples, because all of its samples are equal. The table is also written to build/breakdown/table.md.

| Group | Devices that keep their mismatch |
| --- | --- |
| switches | the X1 input devices (both NMOS switches and the loop-input PMOS) and the X2 input devices of both lines |
| starving | the X1 footers and X2 headers |
| taps | the select complements, the inject gate and its hold device, the inject inputs of both X1 NORs, the tap NORs, tap inverters and A and B gates |
| loads | the X1 holders, X2 footers and flush devices |
| bias | every device of tig_bias |
| all | every device |
| none | no device |

The results below come from the schematic at the typical corner, made with `make mismatch-breakdown` (8 samples, 2 for none). All values are in ps. Tile is the pooled tile-to-tile sigma of the stage difference, Mean the sigma of the sample's mean stage difference, Tile 4 the sigma of tile 4's stage difference and Tap the pooled tap offset sigma.

| Group | Samples | Tile, fine | Mean, fine | Tile 4, fine | Tap, fine | Tile, coarse | Mean, coarse | Tile 4, coarse | Tap, coarse |
|---|---|---|---|---|---|---|---|---|---|
| switches | 8 | 0.99 | 0.44 | 0.90 | 0.11 | 1.07 | 0.47 | 0.95 | 0.14 |
| starving | 8 | 0.39 | 0.10 | 0.41 | 0.29 | 0.63 | 0.17 | 0.65 | 0.43 |
| taps | 8 | 0.09 | 0.04 | 0.11 | 4.65 | 0.11 | 0.05 | 0.13 | 4.63 |
| loads | 8 | 0.03 | 0.01 | 0.04 | 0.00 | 0.04 | 0.01 | 0.05 | 0.00 |
| bias | 8 | 0.00 | 1.57 | 1.57 | 0.00 | 0.00 | 2.35 | 2.35 | 0.00 |
| all | 8 | 0.94 | 3.60 | 3.98 | 4.58 | 1.16 | 5.37 | 5.70 | 4.56 |
| none | 2 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |

The bias mirror dominates the locked figure, because it moves every stage of a sample alike. The line switches dominate the tile-to-tile part with about 1.0 ps, the starving devices add about 0.4 ps in the fine range and 0.6 ps in the coarse range, and the tap and load devices stay at 0.1 ps or below. The tap offset comes almost entirely from the tap group. Note that each group draws its own mismatch, so 8 samples give each sigma to about 25 % and the groups do not add up exactly. The all group's sample-mean sigma of 3.60 ps, for example, comes from the first 8 of the 30 samples above, whose sigma is 2.28 ps.

## Netlists of the recorded runs

The runs recorded here used the committed tile, array, bias, DAC and output buffer netlists. The trigger bus was taken from tig_trigbuf one inverter earlier than committed, so that it rises on a trigger as the tile requires. Both buses were loaded by a five-port dither stage whose input devices are those of a line X1. Neither change reaches a line stage. The dither stage part of the shortest interval (short_vcd) depends on the dither stage design and is not recorded.
