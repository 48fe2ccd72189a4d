# Power

The supply power row is 0.6 mW at typ with a 200 MHz trigger in either range, sequencer included. The schematic reads 0.859 mW (fine) and 0.846 mW (coarse) without the sequencer (power bench, CI run of 9f128aa), so the row is not met.

## Where the power goes

`make power-breakdown` runs a copy of the power bench with every block of the fine core on a supply of its own (typ, 200 MHz, 50 % duty, the sequencer ramping in d_cosim on the bench supply). The table is from that target on revision 9f128aa, outside CI.

| Block | Power (mW) | Plan budget (mW) |
| --- | --- | --- |
| tig_array, 16 line stages and their taps | 0.389 | 0.20 |
| tig_trigbuf, window, flush nets and trigger bus | 0.213 | 0.06 with taps and outputs |
| two tig_vcd with their local chains | 0.138 | 0.05 |
| tig_bias | 0.083 | 0.06 |
| two tig_outbuf | 0.036 | with taps and buses |
| tig_dac | 0.000 | |
| sequencer | not in the bench | 0.12 |
| total | 0.859 | 0.50 |

Every trigger switches all 32 line nodes twice, once with the edge, which runs the whole loop whatever the tap, and once with the flush. A copy of the breakdown deck that records each block's supply current puts 0.79 pJ of the array's 1.95 pJ a trigger in the edge and 1.16 pJ in the flush. Most of the flush share is the charge of the X1 nodes, which carry the X2 switch pair and the tap sense pair (four 2.4u/0.2u gates) besides the flush device and the X1 drains. The rest is the fight between each flush device and its starved driver. Sharper engage edges of the flush nets took the flush share from 1.77 to 1.16 pJ a trigger (doc/failures.md). The trigger buffer's share is mainly the fl, flb and trigger bus nets, which run along all eight tiles, and the four starved window inverters. The dither stages draw about 44 µA of static current in their local chains (0.05 mW) and switch a line stage copy with its input and output gates.

## Why the row is out of reach with this tile

The charge of the line nodes is set by the switch areas that the stage mismatch row needs. If every line device and the line current are scaled by the same factor a, the stage delays and the unit stay where they are, the array's power scales by a, and the stage difference sigma scales by 1/√a. The fine stage mismatch reads 0.136 of the unit against 0.15 (30 samples, CI run of 9f128aa), so a cannot go below about 0.82. At that scale the array draws about 0.32 mW and the flush nets about 0.02 mW less, so the fine core would read about 0.77 mW before the sequencer's 0.12 mW. The bias (0.08 mW) is set by the range settling row, and halving its branch currents doubles a settling time that already reaches 149 ns of the 200 ns allowed at the fast corner.

Meeting the row needs fewer node transitions rather than smaller nodes. Stopping the edge at the tile after the STOP tap would switch 4.5 of the 8 tiles on average and take about 40 % off the array's power, but it needs a gated input in every X1, which changes the loads that the stage matching rests on. The power rows stay listed in signoff/pending with their best figures.
