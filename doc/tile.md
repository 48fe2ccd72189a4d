# Vernier tile

Each tile holds one stage of the fast line and one of the slow line, the inject gate shared by both, and one tap per line. A line stage is two current-starved gates with nothing in series: X1, a NOR of the loop input and the inject input, and X2, an inverter. Only the rising trigger edge travels. It falls at the X1 output through the X1 footer and rises at the X2 output through the X2 header, so these two devices set the stage delay and the line current. The X1 header and the X2 footer only hold the idle level and are kept weak, so that their crowbar current during a timed edge stays small.

## Devices that set the delay

| Device | Size | Reason |
| --- | --- | --- |
| X1 footer | 12u/0.7u, 2 fingers | 8.4 µm², about 400 µA in the fast line |
| X2 header | 24u/0.35u, 4 fingers | 8.4 µm², the same current |
| X1 input switches | 2 instances of 1.6u/0.2u | the largest stage error; see below |
| X2 input switches | 2 instances of 2.4u/0.2u | the second largest |

The kit's PSP model gives wrong currents for a single finger wider than about 20 µm (a 24 µm finger carried less than a 12 µm one), so every wide device is split into fingers.

A threshold error of a switch device moves its crossing by σVt divided by the slope of its input, and that input is the previous starved edge, about I/C. The switch area is therefore traded against the node capacitance and the line current. Doubling the switch area at constant current only helps until the switch gate dominates the node, and raising the current shortens the current-controlled part of the stage, which brings the stage closer to its floor.

The starving devices run at about 0.34 V of overdrive at typical (gate 0.65 V on the NMOS footers and 0.75 V below the supply on the PMOS headers, against linear thresholds of 0.31 and 0.40 V at these lengths). A smaller W/L at the same area and current (footer 8.6u/1u, header 15u/0.57u) raised the floor from 86 to 106 ps, widened the unit's spread over the corners from 1.25 to 1.5 and raised the stage-difference sigma, so the starving devices were left at this overdrive.

## Taps

Each line is tapped at its X1 output by a NOR of that node and the tap select's complement, followed by two inverters and the A or B transmission gate onto the bus. The X1 output falls, so the tap's sensing device is a PMOS that turns on, and the PMOS threshold mismatch of the kit is about half that of an NMOS of the same area. Only the selected tile's tap switches. An interval of length k therefore holds k X1 transitions and k − 1 X2 transitions of each line. The unit, the difference (T8 − T1)/7, is unchanged; every interval is shorter by about half a unit, which the fixed STOP offset covers.

## Flush

While the measurement window is closed, a PMOS on every X1 output (gate flb) and an NMOS on every X2 output (gate fl) return both nodes of every stage to idle at once. Each flush device beats only a starved driver, and the fight lasts until the loop input of the stage has fallen, which takes one flush transition because every tile is flushed together.

## Loads

The X1 output carries the X2 input and the tap input; the X2 output carries the next X1 input, the flush device and the loop link. They are not equal, because the dither stage is a full copy of a line stage and no longer depends on the share of either transition.
