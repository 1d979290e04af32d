# Channel

The channel is a coupled board trace followed by a connector, modelled as an RLGC ladder in `channel/channel.sp`. Four traces run side by side (aggressor p, aggressor n, victim p, victim n), and only the neighbouring pair, aggressor n and victim p, is coupled. Every shunt element returns to node 0, which is the board ground.

The file is written by `python -m model.channel ladder` from the values at the top of `model/channel.py`, and a test checks that the two agree. Edit the values there, not the netlist.

## Ladder

- Each trace is 50 Ω to ground with a delay of 6.67 ns/m, 0.4 m long, in 64 sections of 6.25 mm.
- The conductor loss is sqrt(Rdc² + Rs² f / 1 GHz) with Rdc = 8 Ω/m and Rs = 580 Ω/m. Four series R-L pairs per section fit it from 10 MHz to 4 GHz, so the internal inductance comes with it.
- The dielectric has a loss tangent of 0.02, fitted by two series R-C branches per section.
- Aggressor n and victim p are coupled with k = 0.141 (mutual over self inductance) and Cm/C = 0.05 in every section.
- The connector is a π of 150 fF, 0.7 nH and 150 fF per pin, with k = 0.08 between the same two pins.

The inductors of neighbouring sections along a trace are coupled with k = 0.1, and each is reduced by 1/(1 + 2k) so that the line inductance is unchanged. This cancels the leading dispersion term of a lumped ladder, which would otherwise leave the 64-section ladder 84° off in phase at 3 GHz.

## Ports

| Subcircuit | Port | Meaning |
|---|---|---|
| channel | vtx_p, vtx_n | victim near end, at the bench source |
| | vrx_p, vrx_n | victim far end, towards the pads |
| | atx_p, atx_n | aggressor near end |
| | arx_p, arx_n | aggressor far end |
| channel_module | vtx_p, vtx_n, atx_p, atx_n | as for channel |
| | pad_p, pad_n | victim pads, to be terminated by rx_term |
| | vdd, vss | supplies for the pad load |

`channel_module` adds the module side. It contains the 100 nF coupling capacitors between the channel and each pad and 200 fF of pad and ESD load on each victim pad, split 100 fF to each rail. The aggressor gets the same coupling capacitors and pad load and is terminated in 50 Ω per side to vss.

## Figures

Bench `channel_ac` drives the ladder with 50 Ω ports in ngspice `.ac`. It contains no kit device, so tt, slow and fast give the same figures.

| Figure | Value |
|---|---|
| sdd21_db (625 MHz) | −15.98 |
| fext_db (625 MHz) | −30.03 |
| delay_ps (group delay of SDD21, 600 to 650 MHz) | 2877 |

SDD21 and FEXT up to 3 GHz are plotted in `doc/channel_loss.png`.

The fitted pulse below is for one 800 ps bit of 200 mV, as the 800 mVppd EMF source gives into a matched 100 Ω load, with 35 ps edges. Cursors are taken at the peak.

| Cursor | mV |
|---|---|
| pre | 5.6 |
| main | 69.5 |
| post 1, 2, 3 | 33.8, 16.6, 9.6 |
| sum of all | 193.8 |
| FEXT pulse peaks | +4.9, −4.3 |

The sum of the pulse tail stays under 1 mV from 133 UI after the main cursor.

## Accuracy and cost

Against a 256-section ladder, the 64-section one stays within these bounds:

| Quantity | Up to 1.5 GHz | Up to 3 GHz |
|---|---|---|
| SDD21 | 0.53 dB | 1.76 dB |
| FEXT | 0.29 dB | 3.96 dB |
| SDD21 phase | | 7.8° |
| Pulse response | 0.32 mV of 68.5 mV | |

A 100-bit transient of `channel_module` with both sources took 18.0 s of CPU at a 5 ps maximum step (16,736 time points, about 1.1 ms each). KLU brought it to 16.5 s, and a 20 ps maximum step to 4.9 s. In the lane the channel adds about 1.1 ms to every time point that the transistor blocks need.

## Sources

`model/sources.py` writes the bench data sources as a subcircuit with ports p and n, two PWL sources to node 0 around a given common mode. The deck adds the 50 Ω per side. We write an include file because ngspice 45 does not read a PWL from a file.

- `victim(path, count, common_mode)` sends PRBS7 (x⁷ + x⁶ + 1) from the all-ones seed, so it starts 0000001000001100.
- `aggressor(path, count, common_mode)` sends PRBS15 (x¹⁵ + x¹⁴ + 1) from seed 0x2A55.
- Each side swings ±200 mV, which is 800 mVppd of differential EMF. Edges are linear, 35 ps from 20 to 80 %.
- Both sources sit at the common mode from 0 to 800 ps. Bit n's edge is centred at n × 800 ps plus an offset of 829.17 ps, which both functions return with the bits.

## Fit

`model/channel.py` gives the channel to the model.

- `sparameters(output, header, netlist)` runs the ladder in one `.ac` deck (5 MHz to 8 GHz in 5 MHz steps, one driven port per copy) and writes an 8-port Touchstone file. It takes the corner's header and netlist, so a command bench can pass `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. The run takes about 36 s.
- `load(path)` reads the file into a scikit-rf Network and fails on a missing, garbled, truncated or non-passive file.
- `fit(frequency, response)` takes the delay out at the point where the impulse response first reaches 1 % of its peak (2562.5 ps for SDD21), vector-fits the rest up to 4 GHz with 2 real poles and 6 complex pairs, and keeps the delay for `Fit.response` and `Fit.pulse`.
- `pulse_response(fit, ui, step)` samples the response to one UI at the chosen time step.

The fitted SDD21 pulse is within 0.25 % of the peak of an FFT of SDD21 and within 0.11 % of the ladder's own transient. The tests hold both to 1 %.
