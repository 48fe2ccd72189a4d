# Stage floor

The floor is the stage delay that current starving cannot remove. The floor bench (`benches/floor.sp`) measures it on two chains of seven tiles, each driven by its own `tig_trigbuf`. The first tile of a chain injects, and every loop link carries the 3 fF wire load of the array. The stage delay is a quarter of the time between the rising X2 outputs of tiles 1 and 5, so it is the mean of tiles 2 to 5, each between real neighbours. One chain is biased from `tig_bias` in the fine range, with iref stepped from 0.25 to 4 times its corner value. The other has every footer gate at vdd and every header gate at vss, which gives the floor.

The chains are open rather than closed into a loop. With the starving gates at the rails a closed loop can come out of the operating point latched with every stage switched, and the flush devices of the tile cannot pull it back against unstarved drivers.

## Results

All figures are from the schematic, with the committed tile, trigger buffer and bias. They were made with these commands, outside CI:

```
signoff sim signoff/tig.toml floor --corner typ
signoff sim signoff/tig.toml floor --corner slow --out build/floor_slow
```

| Figure | typ | slow |
|---|---|---|
| floor, starving gates at the rails (ps) | 90.7 | 123.2 |
| fast stage at 10 uA over the floor | 1.31 | 1.28 |

| iref | fast stage, typ (ps) | slow stage, typ (ps) | unit, typ (ps) | fast stage, slow (ps) | slow stage, slow (ps) | unit, slow (ps) |
|---|---|---|---|---|---|---|
| 0.25 x | 225.8 | 272.8 | 47.1 | 304.2 | 376.0 | 71.8 |
| 0.5 x | 152.9 | 176.5 | 23.6 | 201.4 | 234.8 | 33.5 |
| 1 x (10 uA) | 118.7 | 128.5 | 9.8 | 157.1 | 170.2 | 13.0 |
| 2 x | 103.3 | 107.5 | 4.2 | 140.0 | 144.2 | 4.2 |

Both lines have the same floor, and it cancels in the unit.

## What follows for the line currents

The fast line runs at 1.31 times its floor at the typical corner and 1.28 times at the slow corner, just under the 1.3 times the plan asks for at the slow corner; the current still sets most of the stage there. Between 1 and 2 times iref the fast stage falls by only 15 ps at typical, against 107 ps between 0.25 and 1 times, so a higher line current buys little speed for its power.
