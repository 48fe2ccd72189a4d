# Stage floor

The floor is the stage delay that current starving cannot remove. The floor bench (`benches/floor.sp`) measures it on two chains of seven tiles, each driven by its own `tig_trigbuf`. The first tile of a chain injects, and every loop link carries the 3 fF wire load of the array. The stage delay is a quarter of the time between the rising X2 outputs of tiles 1 and 5, so it is the mean of tiles 2 to 5, each between real neighbours. One chain is biased from `tig_bias` in the fine range, with iref stepped from 0.25 to 4 times its corner value. The other has every footer gate at vdd and every header gate at vss, which gives the floor.

The chains are open rather than closed into a loop. With the starving gates at the rails a closed loop can come out of the operating point latched with every stage switched, and the flush devices of the tile cannot pull it back against unstarved drivers.

## Results

All figures are from the schematic. They were made with these commands, outside CI:

```
signoff sim signoff/tig.toml floor --corner typ
signoff sim signoff/tig.toml floor --corner slow
```

| Figure | typ | slow |
|---|---|---|
| floor, starving gates at the rails (ps) | 86.0 | 113.4 |
| fast stage at 10 uA over the floor | 1.44 | 1.40 |

| iref | fast stage, typ (ps) | slow stage, typ (ps) | unit, typ (ps) | fast stage, slow (ps) | slow stage, slow (ps) | unit, slow (ps) |
|---|---|---|---|---|---|---|
| 0.25 x | 225.4 | 256.5 | 31.1 | 295.1 | 336.6 | 41.6 |
| 0.5 x | 160.4 | 178.6 | 18.2 | 205.1 | 228.2 | 23.0 |
| 1 x (10 uA) | 123.8 | 133.2 | 9.4 | 158.2 | 169.6 | 11.4 |
| 2 x | 104.5 | 109.4 | 4.9 | 134.0 | 139.8 | 5.8 |
| 4 x | 95.4 | 97.2 | 1.8 | 125.7 | 127.5 | 1.8 |

The floor figures do not depend on the bias. The biased figures were taken with the `tig_bias` that was sized for the previous tile, so they must be run again once the bias is sized for this tile's line currents. Both lines have the same floor, and it cancels in the unit.

## What follows for the line currents

With this bias the fast line runs at 1.44 times its floor at the typical corner and 1.40 times at the slow corner, so the current still sets the stage there. Between 1 and 4 times iref the stage falls by only 28 ps at typical, against 102 ps between 0.25 and 1 times, so a higher line current buys little speed for its power.
