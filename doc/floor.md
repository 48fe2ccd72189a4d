# Stage floor

The floor is the stage delay that current starving cannot remove. The floor bench (`benches/floor.sp`) measures it on two chains of seven tiles, each driven by its own `tig_trigbuf`. The first tile of a chain injects, and every loop link carries the 3 fF wire load of the array. The stage delay is a quarter of the time between the rising X2 outputs of tiles 1 and 5, so it is the mean of tiles 2 to 5, each between real neighbours. One chain is biased from `tig_bias` in the fine range, with iref stepped from 0.25 to 4 times its corner value. The other has every footer gate at vdd and every header gate at vss, which gives the floor.

The chains are open rather than closed into a loop. With the starving gates at the rails a closed loop can come out of the operating point latched with every stage switched, and the flush devices of the tile cannot pull it back against unstarved drivers.

## Results

All figures are from the schematic, with the committed tile, trigger buffer and bias (the bias with diode stacks of the starving devices' own length and counted mirror units). They were made with these commands, outside CI:

```
signoff sim signoff/tig.toml floor --corner typ
signoff sim signoff/tig.toml floor --corner slow --out build/floor_slow
```

| Figure | typ | slow |
|---|---|---|
| floor, starving gates at the rails (ps) | 90.7 | 123.2 |
| fast stage at 10 uA over the floor | 1.28 | 1.23 |

| iref | fast stage, typ (ps) | slow stage, typ (ps) | unit, typ (ps) | fast stage, slow (ps) | slow stage, slow (ps) | unit, slow (ps) |
|---|---|---|---|---|---|---|
| 0.25 x | 190.1 | 224.3 | 34.3 | 242.0 | 285.9 | 43.9 |
| 0.5 x | 140.6 | 159.7 | 19.1 | 181.3 | 203.3 | 22.0 |
| 1 x (10 uA) | 115.6 | 124.8 | 9.2 | 151.4 | 162.3 | 10.9 |
| 2 x | 102.0 | 107.2 | 5.2 | 134.9 | 140.9 | 6.0 |
| 4 x | 95.5 | 97.7 | 2.2 | 128.9 | 131.5 | 2.6 |

Both lines have the same floor, and it cancels in the unit.

## What follows for the line currents

The fast line runs at 1.28 times its floor at the typical corner and 1.23 times at the slow corner, under the 1.3 times the plan asks for at the slow corner; the current still sets most of the stage there. The stack diodes of tig_bias give the lines about 5 % more current than the long diodes they replaced, which took the slow-corner figure down from 1.28. Between 1 and 2 times iref the fast stage falls by only 14 ps at typical, against 74 ps between 0.25 and 1 times, so a higher line current buys little speed for its power.
