# TIG: self-test time-interval generator for IHP SG13G2

The TIG produces START and STOP edge pairs whose spacing covers the range of an on-die time-to-digital converter densely and uniformly enough for the histogram INL test. It is a closed loop of eight current-starved Vernier tiles. Each fired rising edge of the trigger enters the loop at one tile and leaves it as START from the fast line and STOP from the slow line at a later tile, so the interval is k Vernier units plus a dither offset. A sequencer rotates the injection and tap tiles in steps of two (deterministic dynamic element matching over four positions) and ramps a 4-bit resistor-string dither, so every interval length is made by four groups of stages and every unit is covered in sixteen steps. The unit (LSI) is 10 ps in the fine range and 40 ps in the coarse range, selected by a pin. The technique follows W. Liu, H. Xing, L. Jin, R. Geiger and D. Chen, "A Test Strategy for Time-to-Digital Converters Using Dynamic Element Matching and Dithering".

```
 iref ──► tig_bias ──vbnf/vbpf, vbns/vbps──────────────────────────────┐
 coarse ─►   │      └─vdacf, vdacs─► tig_dac ─vdstop, vdstart──────────┐│
             │                                                          ││
 trig ──► tig_trigbuf ─tb, fl, flb─► tig_array (8 tiles, closed loop) ◄┼┘
 fire ──►    │                        │ busa (START tree) │ busb (STOP tree)
             │                        ▼                   ▼            │
             │             tig_vcd (vdstart)     tig_vcd (vdstop)      ◄┘
             │                        ▼                   ▼
             ├─en──────────► tig_outbuf ──► start   tig_outbuf ──► stop ──► TDC inputs
             └─win ──► tig_seq (falling edge): inj[7:0], tap_a[7:0], tap_b[7:0], code[3:0], fire
```

Each line stage is a NOR (loop input and inject input) and an inverter, each starved on the edge that travels, with nothing in series with the line (doc/tile.md). The tapped tile stops both edges at its X2, so an edge runs only from the injecting tile to the tap, and each line's inject edge comes from a copy of that line's X2, so the first stage sees a loop-like edge. The measurement window (`win`) opens with the trigger's rise and closes a tracking delay after its fall. While it is closed, both nodes of every stage are flushed to idle, the trigger bus is held low, the output buffers are disabled and the sequencer moves the selects. The trigger bus is gated by the flush net itself, so an edge cannot reach a tile before its flush devices are off.

## Results

Every figure below is from the schematic with estimated wire loads (the array is not drawn yet), at typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, 105 C), iref 10 uA. The row figures come from one `bash .ci/run` of revision 279ca6c in a fresh clone with ../shared beside it and an empty HOME, which ran `signoff run` on signoff/tig.toml and signoff/tig_array.toml and ended SIGNOFF OPEN on both, with nothing failing outside signoff/pending. The mismatch sigma over mean is the row's own figure, and the pooled sigmas are computed from the 30 samples' printed figures. No figure comes from an extracted layout or from the model, since neither exists yet.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| unit_fine (ps) | 7 to 13 | 9.63 | 11.88 | 7.79 | met |
| unit_coarse (ps) | 28 to 52 | 39.3 | 45.4 | 32.2 | met |
| func_pairs | 0 | 0 | 0 | 0 | met |
| func_inl_fine (LSI) | 0.25 | 0.062 | 0.041 | 0.106 | met |
| func_inl_coarse (LSI) | 0.25 | 0.021 | 0.070 | 0.055 | met |
| sweep_inl_fine (LSI, 2 samples) | 0.25 | 0.070, 0.066 | | | met |
| sweep_inl_coarse (LSI, 2 samples) | 0.25 | 0.012, 0.023 | | | met |
| sweep_pairs (2 samples) | 0 | 0, 0 | | | met |
| stage_mismatch_fine (sigma/mean, 30 samples) | 0.15 | 0.132 | | | met |
| stage_mismatch_coarse (sigma/mean, 30 samples) | 0.15 | 0.039 | | | met |
| dither_span_fine (LSI) | 0.8 to 1.2 | 0.937 | 1.112 | 0.848 | met at typ, slow and fast; fails at ff, 1.32 V, -20 C (crossing, not in CI) |
| dither_span_coarse (LSI) | 0.8 to 1.2 | 0.941 | 1.143 | 0.861 | met |
| dither_monotonic_fine (LSI) | at least 0 | 0.057 | 0.068 | 0.052 | met |
| dither_monotonic_coarse (LSI) | at least 0 | 0.057 | 0.070 | 0.052 | met |
| range_settle_to_coarse (ns) | 200 | 123 | 109 | 148 | met on the footer currents; the slow line's header current settles later and is not read |
| range_settle_to_fine (ns) | 200 | 94 | 83 | 116 | met on the footer currents; the slow line's header current settles later and is not read |
| power_fine (mW) | 0.6 | 0.749 | | | missed, sequencer not included (doc/power.md) |
| power_coarse (mW) | 0.6 | 0.740 | | | missed, as power_fine |
| jitter_fine (ps, stretch) | 1 | 0.67 | 0.85 | 0.59 | met, estimate from .noise |
| array_unit_fine (ps, tig_array alone) | 7 to 13 | 9.72 | 11.86 | 7.79 | met on the schematic; the row waits for the drawn array |
| model_*, logic_* | | | | | not built |

Figures printed beside the rows by the same run (typ unless stated):

| Figure | Fine | Coarse |
|---|---|---|
| tile 4 stage difference, mean over 30 samples (ps) | 11.23 | 46.60 |
| tile-to-tile sigma of the stage difference, pooled (ps) | 1.36 | 1.72 |
| sigma of the sample's mean stage difference (ps) | 0.54 | 0.83 |
| fast and slow line stage sigma, pooled (ps) | 1.34, 1.29 | 1.34, 1.80 |
| tap offset sigma ahead of the tree, pooled (ps) | 0.80 | 1.56 |
| tap parity ahead of the tree, sigma over samples (ps) | 0.47 | 0.57 |
| shortest interval parts, sigma (ps): line, tap, dither stages, output buffers | 3.83, 1.27, 3.74, 0.95 | 3.84, 1.45, 4.98, 0.95 |
| shortest interval, func at typ, slow, fast (ps) | 42.1, 61.0, 31.2 | 67.1, 87.8, 50.1 |
| shortest interval, sweep samples 1 and 2 (ps) | 35.3, 36.5 | 65.3, 74.5 |
| dither curve, typ, slow, fast (LSI) | 0.004, 0.011, 0.005 | 0.004, 0.005, 0.007 |
| stopped tile's X2 peak, fast and slow line, typ, slow, fast (V) | 0.039, 0.030, 0.053 and 0.039, 0.030, 0.056 | |

Outside CI, on the same circuits as 279ca6c (the code-step runs by `signoff sim signoff/tig.toml dither_step --corner typ,slow,fast` in the clone of that run, the rest on revision 168162b):

| Figure | Fine | Coarse |
|---|---|---|
| sweep without mismatch, typ and slow (LSI) | 0.056, 0.064 | 0.013, not read (5 bad pairs in the 250 MHz testbench) |
| tap offset sigma at the bus, 30 samples, typ and slow (ps) | 1.09, 1.46 | |
| tap parity at the bus, sigma over 30 samples, typ and slow (ps) | 0.71, 1.01 | |
| first-trigger error after a 1-code step and eight blanks, typ, slow, fast (LSI) | 0.009, 0.003, 0.000 | 0.007, 0.000, -0.011 |
| first-trigger error after an 8-code step and eight blanks, typ, slow, fast (LSI) | 0.014, 0.015, 0.007 | 0.020, 0.032, 0.007 |
| the same without a code step (history part), typ, slow, fast (LSI) | 0.010, 0.005, 0.001 | 0.009, 0.004, -0.009 |
| blanks to settle a 1-code step to an eighth, slow | 7 | 8 |
| coarse k = 8 STOP edge before the enable closes, 45 % duty, slow (ns) | | 0.20 |

Each edge now stops at the tapped tile, each line's inject edge comes from a copy of its own X2 through two inject switches, and the tap paths to the bus are faster with the tree stacks ordered so that both parities hang the same number of nodes. The fine sweep INL fell from 0.30 and 0.29 LSI to 0.070 and 0.066 LSI, and without mismatch it reads 0.056 LSI, against the plan's 0.02 LSI for the injection error alone (doc/failures.md). The tap offset read at the bus stays at 1.09 ps at typ and 1.46 ps at the slow corner, against the plan's 0.45 ps (doc/mismatch.md). The edge stop took the array's power from 0.39 to 0.20 mW, but the inject copies add about 0.10 mW and the core still draws 0.749 mW against 0.6 mW before the sequencer (doc/power.md). The shaped inject edge delays every interval by about 0.25 ns, so the coarse k = 8 STOP edge leaves only 0.20 ns before the window closes at the slow corner. The shortest interval's parts add to about 5.5 ps (fine) and 6.5 ps (coarse) in quadrature at typ, and the line part now holds the two inject copies' mismatch, which is common to every interval, so the shortest intervals in func sit at least 7 sigma above zero at typ and slow.

The rows not met, and every part not built yet, stand in `signoff/pending`, which CI prints.

## Blocks

| Cell | Function |
|---|---|
| tig_tile | One Vernier stage of each line: a NOR of the loop and inject inputs starved on its falling edge, an inverter starved on its rising edge, weak holders on the other edges, flush devices on both nodes, an inject gate per line, an edge stop (a switch between each X2 header and its pair with a clamp, driven from the stop pin), and per line a tap gate (unopposed PMOS sensing the X1 node, enabled by the tap select). |
| tig_array | Eight tiles in a closed loop, one X2 copy per line that shapes that line's inject edge, and per line an OR tree of two four-input NORs and a NAND from the eight tap outputs to the START or STOP bus. Estimated wire loads on the loop links, tap wires, buses and bias lines until the array is drawn. |
| tig_bias | Range-select mirror from iref in counted 4u/10u units: 12 for the fast line, 9 (fine) or 5 (coarse) for the slow line, the range units steered into a dump diode rather than switched off. The header and footer sides are fed in parallel, and each bias line comes from a stack of sixteen devices of the starving device's own type and length. It also sets the two DAC end voltages through replica diodes at the fast and slow line currents. |
| tig_dac | rppd string of 32 segments (about 280 kohm) between the replica ends and two 16-way gate trees on its middle sixteen taps: the STOP tap on the code, the START tap on 15 minus the code. |
| tig_vcd | Dither stage: a full copy of a line stage with its loads, whose header and footer follow the DAC tap through an input device matched to the replicas and a local copy of the line's bias chain. The range pin trims the chain's gain. |
| tig_outbuf | NAND of the delayed bus and the enable, and a driver for one sg13g2_dfrbp_1 clock pin and 20 fF. |
| tig_trigbuf | Trigger input, tracking window delay, flush drivers, gated trigger bus, output enable and sequencer clock. |
| tig_core | Analog top of the cells above, with the fixed STOP offset (a gate load on the STOP dither stage's output) that keeps the shortest interval above zero. Each tile's stop pin is tied to its tap_a select, so both edges stop at the tapped tile. |
| tig_seq | Synthesisable sequencer (rtl/tig_seq.sv), clocked on the falling edge of `win`. |

## Ports of tig_core

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | in | 10 uA into an NMOS diode |
| trig | in | trigger, up to 200 MHz, 45 to 55 % duty |
| fire | in | from tig_seq; low blanks the trigger |
| coarse | in | range select, 0 fine, 1 coarse |
| inj[7:0], tap_a[7:0], tap_b[7:0] | in | one-hot I, A and B sets |
| code[3:0] | in | dither code |
| start, stop | out | rising edges, each driving one TDC input |
| win | out | measurement window, the sequencer clock |

## Sequencer

For tap position d (0 to 3) and length k (1 to 8), the trigger is injected at tile 2d and both lines are tapped at tile (2d + k - 1) mod 8. In normal operation k steps innermost, then d, then the code, and a record is one monotone ramp of 512 fired triggers (codes 0 to 15, the next record 15 to 0). Reset puts k = 1, d = 0, code 0 and fire low. Each code change blanks the next eight triggers, the count that settles a one-code step to an eighth of a dither step in both ranges at the slow corner (settle bench), and blank triggers advance nothing. The parameters K_START, D_START, CODE_START and STEP_ORDER set the start state and step order for short benches; their defaults are normal operation. Range handling, records and clock gating are not built yet.

## Use

Two commands do everything on a fresh machine with the tools below:

```
make          # the whole circuit at typical with its sequencer, then its intervals
make test     # what CI runs: measurement tests, sequencer tests, synthesis check, signoff run
```

`make test` ends with `signoff run` on every configuration in signoff/ (signoff/tig.toml for the whole TIG, signoff/tig_array.toml for the unit array), then runs the dither_step bench at every corner with `signoff sim` (no row uses it, so `signoff run` does not start it, and its code-step figures feed the model), and prints `signoff/pending`. `make mismatch-breakdown` and `make sweep-breakdown` (outside CI) break the stage mismatch and the sweep INL down by device group (doc/mismatch.md), `make power-breakdown` (outside CI) gives the supply power of each block of the fine core at typ beside its budget, `make tap-offset` (outside CI) reads each tile's tap offset at the bus at typ and slow, without mismatch and with 30 samples (doc/mismatch.md), and `signoff sim signoff/tig.toml settle --corner slow` (outside CI) prints the share of a one-code step left after 1 to 10 blanks and the blank count that settles it to an eighth, from which the sequencer's count is set. The project needs these tools on the machine: `signoff` (the sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off), ngspice 45 with XSPICE d_cosim and the Icarus shim, Icarus Verilog, Yosys, Tcl 8.6 with tcltest, and the IHP SG13G2 kit under PDK_ROOT.

## Bench CPU time

Wall time of one run of each bench in the CI run of 279ca6c, on 8 cores that were also running other simulations (one ngspice thread a run), with the stock ngspice 45 that CI runs. During the first ten minutes of that run two 30-sample tap offset runs outside CI shared the machine.

| Bench | Runs in CI | Time of one run |
|---|---|---|
| func (fine and coarse core in one run, 255 ns) | typ, slow, fast | 25 to 27 min |
| sweep (fine and coarse core, 201 ns at 250 MHz) | typ, 2 samples | about 24 min |
| mismatch (three transients a range) | typ, 30 samples | about 2 min |
| dither (a range: 16 curve runs of 5 ns, 2 unit runs of 6 ns) | typ, slow, fast | 8 to 11 min |
| power (360 ns at a 50 ps step) | typ | about 17 min |
| range (two transients of 260 ns) | typ, slow, fast | about 1.3 min |
| jitter (.dc, .noise, short transient) | typ, slow, fast | under 1 min |
| array (tig_array alone, 21 ns) and the planted range-steering fault | typ, slow, fast | under 1 min each |
| dither_step (a range: 2 unit runs of 6 ns, 3 step runs of 55 ns) | typ, slow, fast, by `signoff sim` after the sign-off runs, since no row uses it | about 5 min alone, 18 min on a full machine |
| settle, window, floor, tap_offset | outside CI | 1 to 4 min; tap_offset about 2 min a sample |
| power breakdown | outside CI | about 9 min |

The whole CI run took 43 minutes of wall time and about 240 minutes of CPU time, above the 30-minute aim; this is listed in signoff/pending. signoff starts the power bench only after the 30 mismatch samples, and it ended last. That run did not yet run dither_step after the sign-off runs, which adds about 6 minutes on an idle machine.

## Documents

- doc/tile.md: the Vernier tile, its sizing and its taps.
- doc/floor.md: the stage floor and the line currents.
- doc/mismatch.md: the stage mismatch by device group.
- doc/power.md: the supply power by block and why the power row is out of reach with this tile.
- doc/design_review.rst: the review findings and the test that covers each.
- doc/failures.md: design failures met so far, with cause and fix.
- benches/measure/README.md: the measurement code and its figures.
