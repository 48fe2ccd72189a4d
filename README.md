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

Every figure below is from the schematic with estimated wire loads (the array is not drawn yet), at typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, 105 C), iref 10 uA. The func, sweep, mismatch, range, power and jitter figures come from one `bash .ci/run` in a fresh clone of this revision, which was stopped by hand before its dither bench and the planted DAC fault had finished. The fine dither figures come from that run's fine transients; the coarse dither figures come from `signoff sim signoff/tig.toml dither` at each corner on a copy of the bench that runs its coarse half alone. The array row comes from `signoff run signoff/tig_array.toml`, and the mismatch sigma over mean is computed from the 30 samples' printed figures. No figure comes from an extracted layout or from the model, since neither exists yet.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| unit_fine (ps) | 7 to 13 | 9.72 | 13.05 | 6.95 | missed at slow and fast |
| unit_coarse (ps) | 28 to 52 | 37.3 | 48.8 | 26.9 | missed at fast |
| func_pairs | 0 | 0 | 0 | 0 | met |
| func_inl_fine (LSI) | 0.25 | 0.100 | 0.034 | 0.121 | met |
| func_inl_coarse (LSI) | 0.25 | 0.070 | 0.034 | 0.086 | met |
| sweep_inl_fine (LSI, 2 samples) | 0.25 | 0.235, 0.131 | | | met |
| sweep_inl_coarse (LSI, 2 samples) | 0.25 | 0.088, 0.106 | | | met |
| sweep_pairs (2 samples) | 0 | 0, 0 | | | met |
| stage_mismatch_fine (sigma/mean, 30 samples) | 0.15 | 0.096 | | | met |
| stage_mismatch_coarse (sigma/mean, 30 samples) | 0.15 | 0.030 | | | met |
| dither_span_fine (LSI) | 0.8 to 1.2 | 0.851 | 0.790 | 1.025 | missed at slow |
| dither_span_coarse (LSI) | 0.8 to 1.2 | 0.756 | not finished | 0.919 | missed at typ |
| dither_monotonic_fine (LSI) | at least 0 | 0.015 | 0.014 | 0.036 | met |
| dither_monotonic_coarse (LSI) | at least 0 | 0.013 | not finished | 0.008 | met where measured |
| range_settle_to_coarse (ns) | 200 | 219 | 214 | 224 | missed |
| range_settle_to_fine (ns) | 200 | 185 | 184 | 203 | missed at fast |
| power_fine (mW) | 0.6 | 0.949 | | | missed, sequencer not included |
| power_coarse (mW) | 0.6 | 0.914 | | | missed, sequencer not included |
| jitter_fine (ps, stretch) | 1 | 0.67 | 0.84 | 0.57 | met, estimate from .noise |
| array_unit_fine (ps, tig_array alone) | 7 to 13 | 9.74 | 13.02 | 6.98 | schematic only, missed at slow and fast |
| model_*, logic_* | | | | | not built |

Figures printed beside the rows by the same run (typ):

| Figure | Fine | Coarse |
|---|---|---|
| tile 4 stage difference, mean over 30 samples (ps) | 10.99 | 41.02 |
| tile-to-tile sigma of the stage difference, pooled (ps) | 1.22 | 1.66 |
| sigma of the sample's mean stage difference (ps) | 0.42 | 0.60 |
| fast and slow line stage sigma, pooled (ps) | 1.17, 1.46 | 1.17, 2.09 |
| tap offset sigma, pooled (ps) | 0.93 | 1.56 |
| tap parity, sigma over samples (ps) | 0.70 | 0.76 |
| shortest interval parts, sigma (ps): line, tap, dither stages, output buffers | 1.35, 2.03, 3.29, 1.11 | 1.36, 2.19, 3.96, 1.11 |
| shortest interval, func at typ, slow, fast (ps) | 40.7, 60.9, 29.8 | 61.5, 85.1, 44.7 |
| shortest interval, sweep samples 1 and 2 (ps) | 44.6, 44.4 | 65.6, 58.0 |
| dither curve, typ, slow, fast (LSI) | 0.038, 0.036, 0.028 | 0.034, not finished, 0.049 |
| first-trigger error after a 1-code and an 8-code step, fine, typ (LSI) | -0.005, 0.037 | -0.006, 0.041 (coarse, typ) |

The tile-to-tile figures hold a systematic part as well as mismatch, because the mismatch bench times each tile at a different distance from the injection (doc/mismatch.md). The unit's spread over the corners comes from tig_bias: its long-channel mirrors lower the line current by 11 % at the slow corner and raise it by 9 % at the fast one, which adds to the stage's own spread, and the typical unit cannot be placed so that both corners fall inside the limits.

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

For tap position d (0 to 3) and length k (1 to 8), the trigger is injected at tile 2d and both lines are tapped at tile (2d + k - 1) mod 8. In normal operation k steps innermost, then d, then the code, and a record is one monotone ramp of 512 fired triggers (codes 0 to 15, the next record 15 to 0). Reset puts k = 1, d = 0, code 0 and fire low. Each code change blanks the next two triggers so that the DAC settles, and blank triggers advance nothing. The parameters K_START, D_START, CODE_START and STEP_ORDER set the start state and step order for short benches; their defaults are normal operation. Range handling, records and clock gating are not built yet.

## Use

Two commands do everything on a fresh machine with the tools below:

```
make          # the whole circuit at typical with its sequencer, then its intervals
make test     # what CI runs: measurement tests, sequencer tests, synthesis check, signoff run
```

`make test` ends with `signoff run` on every configuration in signoff/ (signoff/tig.toml for the whole TIG, signoff/tig_array.toml for the unit array) and prints `signoff/pending`. `make mismatch-breakdown` (outside CI) breaks the stage mismatch down by device group (doc/mismatch.md). The project needs these tools on the machine: `signoff` (the sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off), ngspice 45 with XSPICE d_cosim and the Icarus shim, Icarus Verilog, Yosys, Tcl 8.6 with tcltest, and the IHP SG13G2 kit under PDK_ROOT.

## Bench CPU time

Wall time of one run of each bench in the run that made the results above, on 8 cores that were also running other simulations, so the figures are upper bounds (one ngspice thread a run):

| Bench | Runs in CI | Time of one run |
|---|---|---|
| func (fine and coarse core in one run, 165 ns) | typ, slow, fast | about 25 min |
| sweep (fine and coarse core, 188 ns at 250 MHz) | typ, 2 samples | about 30 min |
| dither (two transients of 110 ns) | typ, slow, fast | about 25 min a transient |
| mismatch (three transients a range) | typ, 30 samples | about 2 to 3 min |
| range (two transients of 260 ns) | typ, slow, fast | about 2 min |
| power (255 ns at a 50 ps step) | typ | about 8 min |
| jitter (.dc, .noise, short transient) | typ, slow, fast | under 1 min |
| array (tig_array alone, 10 ns) | typ, slow, fast | about 20 s |
| planted DAC fault (dither again) | typ, slow, fast | as dither |
| floor | outside CI | about 1 min |

The whole CI run took more than an hour of wall time, above the 30-minute aim; this is listed in signoff/pending.

## Documents

- doc/tile.md: the Vernier tile, its sizing and its taps.
- doc/floor.md: the stage floor and the line currents.
- doc/mismatch.md: the stage mismatch by device group.
- doc/design_review.rst: the review findings and the test that covers each.
- doc/failures.md: design failures met so far, with cause and fix.
- benches/measure/README.md: the measurement code and its figures.
