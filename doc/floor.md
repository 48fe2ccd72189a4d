# Stage floor

The floor bench (`benches/floor.sp`) drives a chain of five tiles from the trigger bus: an injecting tile, a neighbour, the tile under test and two loads. One chain is biased from `tig_bias`, the other has every footer gate at vdd and every header gate at vss. The stage delay is taken between the rising crossings of vdd/2 at the fast (or slow) line outputs on either side of the tile under test. The tiles carry no wire load in this bench, so the array stage is about 10 % slower.

The figures below are from the schematic, fine range, with the tile and bias netlists as committed. They were made with these commands, outside CI:

```
signoff sim signoff/tig.toml floor --corner typ
signoff sim signoff/tig.toml floor --corner slow
```

| iref | fast stage, typ (ps) | slow stage, typ (ps) | fast stage, slow (ps) | slow stage, slow (ps) |
|---|---|---|---|---|
| 0.25 x | 311.7 | 351.0 | 440.4 | 487.2 |
| 0.5 x | 240.8 | 259.0 | 354.5 | 375.7 |
| 1 x (10 uA) | 206.7 | 215.7 | 311.1 | 322.4 |
| 2 x | 187.3 | 192.5 | 285.7 | 292.2 |
| 4 x | 177.5 | 179.5 | 276.5 | 278.5 |
| starving gates at the rails | 166.8 | 166.8 | 261.9 | 261.9 |

## What follows for the line currents

The floor is about 167 ps at typical and 262 ps at the slow corner, against the 50 and 70 ps that the plan assumed for a bare inverter pair. Each tile stage holds two stacked inverters, a transmission gate in series and the loads of the tap buffer and its dummy, so its floor is three to four gate delays. The fast line at the nominal iref runs at only 1.24 times its floor at typical and 1.19 times at the slow corner, not the 1.5 to 2 times of the plan. A slower fast line would give more current control, but the coarse k = 8 STOP edge must still leave the loop inside the measurement window at 200 MHz, so the line current was left at 180 uA (9 times the 20 uA diode current).

The unit is still set by the current ratio of the two lines, because both lines have the same floor and it cancels in their difference. On the full array the extra delay of the slow line follows about 47 ps times (I_fast / I_slow - 1). The slow-line mirror was sized from that slope: 0.81 of the fast current in the fine range and 0.54 in the coarse range. In the bare chain above, the fine range adds 9.0 ps a stage at typical and 11.3 ps at the slow corner.
