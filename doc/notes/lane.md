# Lane notes

The lane bench (`benches/lane_bench.py`) measures the blocks at the corner, picks the codes and runs the whole transistor lane. These are the problems met while closing it at tt, with their causes and fixes.

## A top-level net named vdd became the node {vdd}

The first lane run decided nothing: every node inside the lane sat near 0.67 V and the supply delivered no current. The expanded netlist (`listing e`) showed every leaf's supply pin on a node literally named `{vdd}`, while the deck's source drove the net `vdd`. The header that signoff supplies defines `.param vdd`, and a net of the same name passed through the `rx_lane` subcircuit was replaced by the parameter's text on the way down. Block benches that instantiate the cells directly at the top level were not affected. The lane deck now names its supply net `vdd_lane`, and `rx_lane` keeps `vdd` as its port name.

## Tap gain read twice too high

The first tap-transfer deck gave a main-tap gain of 3.2 at full scale against 1.64 from `summer_tap`. Each side of the held input was moved by half the differential step, so the differential step was twice what the gain was divided by. The sides now move by a quarter of the step in each direction. The codes chosen before the fix were unaffected, because the zero-forcing ratio uses the same wrong scale for every tap.

## Run time

- ngspice limits its internal step to the print step when that is shorter than a fiftieth of the run. A 2 ps print step therefore forced 2 ps steps everywhere, and a 25.6 ns run of pi, ckbuf and th_quad took three minutes. The lane uses a 25 ps step and lets the truncation-error control shorten it at the edges.
- The operating point of the whole lane failed dynamic and true gmin stepping before source stepping converged, which cost about 5,700 Newton iterations (three minutes). In one run gmin stepping also hit a floating-point overflow inside a poly resistor's body expression, which the bench treats as a failed simulation. With `gminsteps=0` ngspice goes straight to source stepping and converges in about 1,000 iterations.
- KLU cut the matrix factor time of the lane from 185 s to 24 s in a 2 ns run, so every deck of the bench sets `.option klu`.
- The lane cost 6.9 CPU seconds per simulated bit at tt with the first-cut pi and word path, and 4.7 with the slimmer ones (about 3,000 transistors), most of it device evaluation. pi (1,515 transistors in its first cut) and the five deserialisers (1,480 in their first cut, 760 now) were the largest parts. The bench therefore compares 127 bits after the 133-bit settling window. Comparing 508 bits (DR14) would add about 30 CPU minutes at tt.

## What was run

The lane was closed at tt with the first-cut blocks in private runs of the bench's functions on the tt header. A 100-bit run decided every bit right at each slicer (the first two words are read before the first full load and are stale, as expected). The figures in the README come from the CI run named there.
