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

Each line stage is a NOR (loop input and inject input) and an inverter, each starved on the edge that travels, with nothing in series (doc/tile.md). The measurement window (`win`) opens with the trigger's rise and closes a tracking delay after its fall. While it is closed, both nodes of every stage are flushed to idle, the trigger bus is held low, the output buffers are disabled and the sequencer moves the selects. The trigger bus is gated by the flush net itself, so an edge cannot reach a tile before its flush devices are off.

## Results

Every figure below is from the schematic with estimated wire loads (the array is not drawn yet), at typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, 105 C), iref 10 uA. All come from one `bash .ci/run` of revision 9f128aa in a fresh clone with an empty HOME, which ran `signoff run` on signoff/tig.toml and signoff/tig_array.toml; the mismatch sigma over mean is the row's own figure, and the pooled sigmas are computed from the 30 samples' printed figures. No figure comes from an extracted layout or from the model, since neither exists yet.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| unit_fine (ps) | 7 to 13 | 9.22 | 10.96 | 7.56 | met |
| unit_coarse (ps) | 28 to 52 | 40.9 | 47.0 | 33.8 | met |
| func_pairs | 0 | 0 | 0 | 0 | met |
| func_inl_fine (LSI) | 0.25 | 0.080 | 0.086 | 0.101 | met |
| func_inl_coarse (LSI) | 0.25 | 0.086 | 0.040 | 0.064 | met |
| sweep_inl_fine (LSI, 2 samples) | 0.25 | 0.248, 0.231 | | | met |
| sweep_inl_coarse (LSI, 2 samples) | 0.25 | 0.210, 0.117 | | | met |
| sweep_pairs (2 samples) | 0 | 0, 0 | | | met |
| stage_mismatch_fine (sigma/mean, 30 samples) | 0.15 | 0.136 | | | met |
| stage_mismatch_coarse (sigma/mean, 30 samples) | 0.15 | 0.037 | | | met |
| dither_span_fine (LSI) | 0.8 to 1.2 | 0.936 | 1.116 | 0.883 | met |
| dither_span_coarse (LSI) | 0.8 to 1.2 | 0.903 | 1.034 | 0.828 | met |
| dither_monotonic_fine (LSI) | at least 0 | 0.0077 | 0.0177 | 0.0236 | met |
| dither_monotonic_coarse (LSI) | at least 0 | 0.0136 | 0.00008 | 0.00007 | met, with no margin at slow and fast |
| range_settle_to_coarse (ns) | 200 | 123 | 110 | 149 | met |
| range_settle_to_fine (ns) | 200 | 95 | 84 | 117 | met |
| power_fine (mW) | 0.6 | 0.859 | | | missed, sequencer not included; out of reach with this tile (doc/power.md) |
| power_coarse (mW) | 0.6 | 0.846 | | | missed, as power_fine |
| jitter_fine (ps, stretch) | 1 | 0.64 | 0.76 | 0.59 | met, estimate from .noise |
| array_unit_fine (ps, tig_array alone) | 7 to 13 | 9.23 | 10.95 | 7.52 | met on the schematic; the row waits for the drawn array |
| model_*, logic_* | | | | | not built |

Figures printed beside the rows by the same run (typ unless stated):

| Figure | Fine | Coarse |
|---|---|---|
| tile 4 stage difference, mean over 30 samples (ps) | 9.72 | 43.73 |
| tile-to-tile sigma of the stage difference, pooled (ps) | 1.31 | 1.78 |
| sigma of the sample's mean stage difference (ps) | 0.35 | 0.51 |
| fast and slow line stage sigma, pooled (ps) | 1.26, 1.43 | 1.26, 2.14 |
| tap offset sigma, pooled (ps) | 1.01 | 1.83 |
| tap parity, sigma over samples (ps) | 0.71 | 0.83 |
| shortest interval parts, sigma (ps): line, tap, dither stages, output buffers | 1.46, 2.92, 3.53, 0.94 | 1.60, 3.04, 4.38, 0.94 |
| shortest interval, func at typ, slow, fast (ps) | 41.4, 59.9, 31.0 | 68.0, 80.9, 53.6 |
| shortest interval, sweep samples 1 and 2 (ps) | 35.1, 40.4 | 61.8, 63.3 |
| dither curve, typ, slow, fast (LSI) | 0.051, 0.052, 0.032 | 0.043, 0.066, 0.052 |
| first-trigger error after a 1-code step, typ, slow, fast (LSI) | -0.030, -0.039, -0.030 | -0.045, -0.049, -0.037 |
| first-trigger error after an 8-code step, typ, slow, fast (LSI) | 0.103, 0.166, 0.088 | 0.103, 0.141, 0.098 |
| line current ratio, slow over fast, typ, slow, fast | 0.766, 0.769, 0.764 | 0.445, 0.450, 0.441 |

The mismatch samples differ from those of earlier runs, because the kit draws them in netlist order and tig_trigbuf gained devices. The sweep INL (fine) read 0.19 and 0.17 LSI with the earlier draws and reads 0.25 and 0.23 LSI with these, so the row has little margin; the mismatch bench without mismatch reads the same line stage spread as before the flush change, which points to the draw. The tile-to-tile figures hold a systematic part as well as mismatch, because the mismatch bench times each tile at a different distance from the injection: without mismatch the same bench reads 0.86 ps (fast) and 1.03 ps (slow, fine) of line stage spread (doc/mismatch.md). The line biases come from diode stacks of the starving devices' own type and length, so the line currents move by only -5 % and +2 % over the corners and every unit row is met. The dither rows are met at every corner since the flush engages with sharp edges, but the coarse curve's least step is only 0.0001 LSI at the slow and fast corners, and the first fired trigger after a code step has not settled (doc/failures.md).

The rows not met, and every part not built yet, stand in `signoff/pending`, which CI prints.

## Blocks

| Cell | Function |
|---|---|
| tig_tile | One Vernier stage of each line: a NOR of the loop and inject inputs starved on its falling edge, an inverter starved on its rising edge, weak holders on the other edges, flush devices on both nodes, the inject gate shared by both lines, and per line a tap gate (an unopposed PMOS sensing the X1 node, enabled by the tap select). |
| tig_array | Eight tiles in a closed loop and, per line, an OR tree of two four-input NORs and a NAND from the eight tap outputs to the START or STOP bus. Estimated wire loads on the loop links, tap wires, buses and bias lines until the array is drawn. |
| tig_bias | Range-select mirror from iref in counted 4u/10u units: 12 for the fast line, 9 (fine) or 5 (coarse) for the slow line, the range units steered into a dump diode rather than switched off. The header and footer sides are fed in parallel, and each bias line comes from a stack of sixteen devices of the starving device's own type and length. It also sets the two DAC end voltages through replica diodes at the fast and slow line currents. |
| tig_dac | rppd string of 32 segments (about 280 kohm) between the replica ends and two 16-way gate trees on its middle sixteen taps: the STOP tap on the code, the START tap on 15 minus the code. |
| tig_vcd | Dither stage: a full copy of a line stage with its loads, whose header and footer follow the DAC tap through an input device matched to the replicas and a local copy of the line's bias chain. The range pin trims the chain's gain. |
| tig_outbuf | NAND of the delayed bus and the enable, and a driver for one sg13g2_dfrbp_1 clock pin and 20 fF. |
| tig_trigbuf | Trigger input, tracking window delay, flush drivers, gated trigger bus, output enable and sequencer clock. |
| tig_core | Analog top of the cells above, with the fixed STOP offset (a gate load on the STOP dither stage's output) that keeps the shortest interval above zero. |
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

`make test` ends with `signoff run` on every configuration in signoff/ (signoff/tig.toml for the whole TIG, signoff/tig_array.toml for the unit array) and prints `signoff/pending`. `make mismatch-breakdown` (outside CI) breaks the stage mismatch down by device group (doc/mismatch.md), and `make power-breakdown` (outside CI) gives the supply power of each block of the fine core at typ. The project needs these tools on the machine: `signoff` (the sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off), ngspice 45 with XSPICE d_cosim and the Icarus shim, Icarus Verilog, Yosys, Tcl 8.6 with tcltest, and the IHP SG13G2 kit under PDK_ROOT.

## Bench CPU time

Wall time of one run of each bench in the run that made the results above, on 8 cores that were also running other simulations, so the figures are upper bounds (one ngspice thread a run):

| Bench | Runs in CI | Time of one run |
|---|---|---|
| func (fine and coarse core in one run, 165 ns) | typ, slow, fast | about 22 min |
| sweep (fine and coarse core, 188 ns at 250 MHz) | typ, 2 samples | about 28 min |
| dither (two transients of 463 ns, fine and coarse) | typ, slow, fast | about 40 min |
| mismatch (three transients a range) | typ, 30 samples | about 2.5 min |
| range (two transients of 260 ns) | typ, slow, fast | about 2 min |
| power (255 ns at a 50 ps step) | typ | about 10 min |
| jitter (.dc, .noise, short transient) | typ, slow, fast | under 1 min |
| window (13 ns, coarse k = 8 at code 15, 45 % duty) | outside CI | about 1 min |
| array (tig_array alone, 10 ns) | typ, slow, fast | about 30 s |
| planted range-steering fault (array bench again, signoff/tig_array.toml) | typ, slow, fast | about 30 s |
| power breakdown | outside CI | about 5 min |
| floor | outside CI | about 1 min |

The whole CI run took 65 minutes of wall time and 329 minutes of CPU time, above the 30-minute aim; this is listed in signoff/pending. In that run the dither bench started only when func had ended, 22 minutes in, and the two in series set the length of the run.

## Documents

- doc/tile.md: the Vernier tile, its sizing and its taps.
- doc/floor.md: the stage floor and the line currents.
- doc/mismatch.md: the stage mismatch by device group.
- doc/power.md: the supply power by block and why the power row is out of reach with this tile.
- doc/design_review.rst: the review findings and the test that covers each.
- doc/failures.md: design failures met so far, with cause and fix.
- benches/measure/README.md: the measurement code and its figures.
