# Power

The supply power row is 0.6 mW at typ with a 200 MHz trigger in either range, sequencer included. The power testbench averages the core's supply current over one whole rotation of normal operation: the 32 fired triggers at code 0 that follow the reset's eight blanks, from 200 to 360 ns, with the sequencer in d_cosim on a supply of its own. The sequencer's own power is not in the figure yet, and its budget is 0.10 mW.

## Where the power goes

`make power-breakdown` runs a copy of the power testbench with every block of the fine core on a supply of its own and prints each block beside its budget. The table is from that target on revision 168162b (schematic, typ, fine, outside CI), and the first column from the same target on revision c9d06ce.

| Block | Before (mW) | Now (mW) | Budget (mW) |
| --- | --- | --- | --- |
| tig_array, 16 line stages, their taps and stops, the two inject copies | 0.389 | 0.332 | 0.20 |
| tig_trigbuf, window, flush nets and trigger bus | 0.213 | 0.170 | 0.10 |
| two tig_vcd with their local chains | 0.138 | 0.135 | 0.10 |
| tig_bias | 0.083 | 0.076 | 0.05 |
| two tig_outbuf | 0.036 | 0.036 | 0.04 |
| tig_dac | 0.000 | 0.000 | |
| core | 0.860 | 0.749 | 0.49 |
| sequencer at gate level | not in the testbench | not in the testbench | 0.10 |

The budgets add up to 0.59 mW with the sequencer, with no margin, so the row holds only if every block reaches its budget. The core is 0.26 mW over its share, and no block is within its budget except the output buffers.

## Attempts

Each attempt was aimed at the largest block of the breakdown before it.

| Attempt | Block aimed at | Change | Block before and after (mW) |
| --- | --- | --- | --- |
| 1 | tig_array | edge stop at the tapped tile, so an edge switches 2k - 1 of a line's 16 nodes and only those fight the flush | 0.389 to 0.202 |
| 2 | tig_trigbuf | tile flush devices from 4.5u and 2u to 3.75u and 1.75u (about three times the starved current), flush drivers scaled by 5/6, window delay gates half as wide | 0.213 to 0.188 |
| 3 | tig_vcd and tig_bias | local dither chains from about 40 µA to 12 µA; one reference unit and half of the fast DAC end removed from tig_bias | 0.138 to 0.104 and 0.083 to 0.074 |

Attempts 1 and 2 are kept, and the tig_bias part of attempt 3. The quarter-current dither chains needed 11 and 13 blanks after a code step at the slow corner against the sequencer's eight, so the chains are back at their full current (doc/failures.md, Dither chain current against the blank count). Flush devices of 3u and 1.5u saved a further 0.04 mW in the trigger buffer but took the fine unit down 6 % and added 0.01 mW to the array, so they were not kept.

Two later changes raised the array again, both for the sweep INL, which is now met. The inject copies that give each line a loop-like inject edge switch about 0.3 pF more a trigger, which adds about 0.10 mW to the array and takes 0.02 mW off the trigger buffer, and the faster tap paths add 0.027 mW (doc/mismatch.md). Without the inject copies the core would read about 0.67 mW, still over the row.

## What remains

The row is not met and stays in signoff/pending. What is left, by block:

- The array's flush charge and the inject copies. The copies drive a bus that runs along all eight tiles with a transmission gate in each; a copy placed at each tile's inject input, biased locally, would switch only one tile's node.
- The flush nets fl and flb, which take about 0.1 mW of the trigger buffer because they switch the flush gates of all 16 stages every trigger. Flush nets that switch only in the tiles the edge reached need a change of the tile and of the trigger buffer.
- The line diodes of tig_bias, 43.5 µA at typ, which alone take 0.052 mW. Halving them doubles the range settling time. The range bench reads 148 ns of the 200 ns allowed at the fast corner, but that is the footer side's figure. The slow line's header current settles later, so the margin to 200 ns is smaller than that figure suggests.
- The dither stages' switching, about 0.09 mW, which follows from their being full copies of a line stage.
