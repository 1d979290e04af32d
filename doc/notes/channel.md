# Channel notes

## Problems met

**Skin chain left open.** The first generated ladder ended its skin subcircuit on an internal node instead of the output port, so every section's series path was open. ngspice reported a singular matrix at the operating point, fell back to the transient operating point and gave zero transmission. We ended the last R-L pair on the port.

**Too many sections for a plain LC ladder.** A 0.5 m line needed about 100 plain sections to stay within 0.4 dB of the distributed line up to 1.5 GHz. That transient took 22 s for 100 bits. We shortened the line to 0.4 m, which keeps the loss and only shortens the delay, and coupled the inductors of neighbouring sections (k = 0.1). At 64 sections the ladder then stays within 7.8° of a 256-section ladder at 3 GHz, against 84° without the coupling.

**Pre-distorted loss branches dropped.** We also tried fitting the loss branches to the line loss divided by the ladder's own excess loss. The magnitude came within 0.5 dB up to 3 GHz, but the changed internal inductance moved the phase by 27° at 1.5 GHz. Only the section coupling was kept.

**Crosstalk fell with the section coupling.** Reducing each section inductor by 1/(1 + 2k) also reduced the mutual inductance between the coupled traces, and FEXT dropped from −29.7 to −32.3 dB. The cross-trace coupling coefficient is now scaled by (1 + 2k), so that it is relative to the line inductance, and was then set to 0.141 for −30.0 dB.

**Strong coupling takes loss from the victim at high frequency.** FEXT of −30 dB after 16 dB of loss needs about −14 dB of coupling along the line. Above 2 GHz the crosstalk is as large as the through path, and SDD21 at 3 GHz is 49 dB down instead of 41 dB with the coupling removed. This is physical for the coupling asked for, not a ladder artefact, because a 256-section ladder shows the same.

**PWL from a file.** ngspice 45 rejects `pwl file=...` ("parameter value out of range or the wrong type"). The sources are therefore written as an included subcircuit with the PWL points on continuation lines.

**scikit-rf import.** scikit-rf 2.3 does not export `VectorFitting` at the top level. It is imported from `skrf.vectorFitting`.

**Extra figures in the ac bench.** Measuring the phase at 600 and 650 MHz with `meas` printed both phases as figures. The bench now reads them from the 5 MHz grid by index and prints an error if the grid does not hold those frequencies.

## What was run

- `signoff sim signoff/rx.toml channel_ac` at tt, slow and fast: −15.98 dB, −30.03 dB and 2877 ps at each corner.
- `pytest tests/test_channel.py tests/test_sources.py`: 34 passed in 43 s, including one S-parameter run, one ladder transient of a single pulse and one ngspice read-back of a source file.
- A 100-bit transient of `channel_module` with both sources and a 100 Ω stand-in termination, run by hand in ngspice.
- `sparameters` with a corner header and cells netlist taken from a signoff run (fast corner). The result matched the run without them exactly.

## What was not run

- The channel has not been run with the real `rx_term` or with the transistor lane.
- The ladder was compared with the distributed line only through the 256-section ladder and a NumPy model of an uncoupled trace, not with a field solver.
- The channel values do not describe a particular board stack-up, and no compliance with a standard is claimed.
