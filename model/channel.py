import argparse
import dataclasses
import os
import shutil
import subprocess
import warnings
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import least_squares
from skrf.vectorFitting import VectorFitting

ROOT = Path(__file__).resolve().parent.parent
LADDER = ROOT / "channel" / "channel.sp"

# TRACE, PER METRE
IMPEDANCE = 50.0  # ohm, each trace to ground
VELOCITY = 1.5e8  # m/s
LENGTH = 0.4  # m
SECTIONS = 64
DC_RESISTANCE = 8.0  # ohm/m
SKIN_RESISTANCE = 580.0  # ohm/m at 1 GHz, rising as sqrt(f)
LOSS_TANGENT = 0.02
INDUCTIVE_COUPLING = 0.141  # aggressor n trace to victim p trace
CAPACITIVE_COUPLING = 0.05  # mutual over self capacitance
SECTION_COUPLING = 0.1  # between the inductors of neighbouring sections

# CONNECTOR, PER PIN
CONNECTOR_INDUCTANCE = 0.7e-9
CONNECTOR_CAPACITANCE = 150e-15  # each side
CONNECTOR_COUPLING = 0.08

# MODULE
COUPLING_CAPACITANCE = 100e-9
PAD_CAPACITANCE = 200e-15

# PORTS
PORTS = ("vtx_p", "vtx_n", "vrx_p", "vrx_n", "atx_p", "atx_n", "arx_p", "arx_n")
PORT_RESISTANCE = 50.0
NYQUIST = 625e6


class ChannelDataError(ValueError):
    pass


# LOSS BRANCHES


def fit_branches(skin_branches=4, dielectric_branches=2):
    """Series R-L pairs for the conductor and shunt R-C pairs for the dielectric, per metre."""
    frequency = np.logspace(np.log10(10e6), np.log10(4e9), 300)
    omega = 2 * np.pi * frequency
    capacitance = 1 / (IMPEDANCE * VELOCITY)
    resistance = np.hypot(DC_RESISTANCE, SKIN_RESISTANCE * np.sqrt(frequency / 1e9))
    conductance = omega * capacitance * LOSS_TANGENT
    attenuation = resistance / (2 * IMPEDANCE) + conductance * IMPEDANCE / 2

    def rise(log_tau, log_value):
        x = (omega * np.exp(log_tau)) ** 2
        return np.exp(log_value) * x / (1 + x)

    def unpack(x):
        skin = x[: 2 * skin_branches].reshape(2, -1)
        dielectric = x[2 * skin_branches:].reshape(2, -1)
        return skin, dielectric

    def residual(x):
        skin, dielectric = unpack(x)
        r = DC_RESISTANCE + sum(rise(t, v) for t, v in zip(*skin))
        g = sum(rise(t, v) for t, v in zip(*dielectric))
        a = r / (2 * IMPEDANCE) + g * IMPEDANCE / 2
        return np.concatenate([(a - attenuation) / attenuation,
                               0.3 * (r - resistance) / resistance,
                               0.3 * (g - conductance) / conductance * (frequency > 100e6)])

    skin_poles = np.logspace(np.log10(40e6), np.log10(6e9), skin_branches)
    dielectric_poles = np.logspace(np.log10(300e6), np.log10(10e9), dielectric_branches)
    start = np.concatenate([
        -np.log(2 * np.pi * skin_poles),
        np.log(0.8 * SKIN_RESISTANCE * np.sqrt(skin_poles / 1e9)),
        -np.log(2 * np.pi * dielectric_poles),
        np.log(2 * np.pi * dielectric_poles * capacitance * LOSS_TANGENT),
    ])
    skin, dielectric = unpack(least_squares(residual, start).x)
    skin_tau, skin_r = np.exp(skin)
    dielectric_tau, dielectric_g = np.exp(dielectric)
    return (list(zip(skin_r, skin_r * skin_tau)),
            list(zip(1 / dielectric_g, dielectric_g * dielectric_tau)))


# LADDER NETLIST


def _value(x):
    return f"{x:.5g}"


def ladder_netlist():
    step = LENGTH / SECTIONS
    inductance = IMPEDANCE / VELOCITY * step
    capacitance = step / (IMPEDANCE * VELOCITY)
    skin, dielectric = fit_branches()
    lines = ["* Written by python -m model.channel ladder, edit the values there", ""]

    lines += ["* SKIN BRANCHES", ".subckt channel_skin a b", f"Rdc a s0 {_value(DC_RESISTANCE * step)}"]
    for k, (resistance, branch_inductance) in enumerate(skin):
        end = "b" if k == len(skin) - 1 else f"s{k + 1}"
        lines += [f"R{k + 1} s{k} {end} {_value(resistance * step)}",
                  f"L{k + 1} s{k} {end} {_value(branch_inductance * step)}"]
    lines += [".ends", ""]

    for name, share in (("channel_shunt", 1.0), ("channel_half", 0.5)):
        lines += ["* SHUNT BRANCHES" if share == 1 else "* HALF SHUNT AT THE ENDS", f".subckt {name} a",
                  f"C0 a 0 {_value(capacitance * share)}"]
        for k, (resistance, branch_capacitance) in enumerate(dielectric):
            lines += [f"R{k + 1} a d{k + 1} {_value(resistance / (step * share))}",
                      f"C{k + 1} d{k + 1} 0 {_value(branch_capacitance * step * share)}"]
        lines += [".ends", ""]

    lines += ["* CONNECTOR", ".subckt channel_connector ap an vp vn bp bn bvp bvn"]
    for pin, end in (("ap", "bp"), ("an", "bn"), ("vp", "bvp"), ("vn", "bvn")):
        lines += [f"C{pin} {pin} 0 {_value(CONNECTOR_CAPACITANCE)}",
                  f"L{pin} {pin} {end} {_value(CONNECTOR_INDUCTANCE)}",
                  f"C{end} {end} 0 {_value(CONNECTOR_CAPACITANCE)}"]
    lines += [f"K1 Lan Lvp {CONNECTOR_COUPLING}", ".ends", ""]

    # The inductors of neighbouring sections are coupled so that the ladder keeps the line's delay
    # to 3 GHz with few sections. Each inductor is reduced so that L + 2M stays the line's own.
    section_inductance = inductance / (1 + 2 * SECTION_COUPLING)
    traces = {"ap": ("atx_p", "c_ap"), "an": ("atx_n", "c_an"), "vp": ("vtx_p", "c_vp"), "vn": ("vtx_n", "c_vn")}

    def node(trace, j):
        return traces[trace][0] if j == 0 else traces[trace][1] if j == SECTIONS else f"{trace}{j}"

    lines += ["* TRACE AND CONNECTOR", ".subckt channel " + " ".join(PORTS)]
    for j in range(SECTIONS + 1):
        end = j in (0, SECTIONS)
        for trace in traces:
            lines.append(f"Xh{trace}{j} {node(trace, j)} {'channel_half' if end else 'channel_shunt'}")
        mutual = CAPACITIVE_COUPLING * capacitance * (0.5 if end else 1)
        lines.append(f"Cm{j} {node('an', j)} {node('vp', j)} {_value(mutual)}")
        if j == SECTIONS:
            break
        for trace in traces:
            lines += [f"Xs{trace}{j} {node(trace, j)} s{trace}{j} channel_skin",
                      f"L{trace}{j} s{trace}{j} {node(trace, j + 1)} {_value(section_inductance)}"]
            if j > 0:
                lines.append(f"Kn{trace}{j} L{trace}{j - 1} L{trace}{j} {SECTION_COUPLING}")
        lines.append(f"Km{j} Lan{j} Lvp{j} {_value(INDUCTIVE_COUPLING * (1 + 2 * SECTION_COUPLING))}")
    lines += ["Xcon c_ap c_an c_vp c_vn arx_p arx_n vrx_p vrx_n channel_connector", ".ends", ""]

    half = _value(PAD_CAPACITANCE / 2)
    lines += ["* MODULE SIDE",
              ".subckt channel_module vtx_p vtx_n pad_p pad_n atx_p atx_n vdd vss",
              "Xch vtx_p vtx_n rx_p rx_n atx_p atx_n arx_p arx_n channel",
              f"Cac_p rx_p pad_p {_value(COUPLING_CAPACITANCE)}",
              f"Cac_n rx_n pad_n {_value(COUPLING_CAPACITANCE)}",
              "* pad and ESD load, half to each rail",
              f"Cpu_p pad_p vdd {half}", f"Cpd_p pad_p vss {half}",
              f"Cpu_n pad_n vdd {half}", f"Cpd_n pad_n vss {half}",
              "* aggressor receiver",
              f"Cac_ap arx_p apad_p {_value(COUPLING_CAPACITANCE)}",
              f"Cac_an arx_n apad_n {_value(COUPLING_CAPACITANCE)}",
              f"Rt_ap apad_p vss {_value(PORT_RESISTANCE)}",
              f"Rt_an apad_n vss {_value(PORT_RESISTANCE)}",
              f"Cpu_ap apad_p vdd {half}", f"Cpd_ap apad_p vss {half}",
              f"Cpu_an apad_n vdd {half}", f"Cpd_an apad_n vss {half}",
              ".ends"]
    return "\n".join(lines) + "\n"


# S-PARAMETERS FROM THE LADDER


def _ngspice(deck, folder, minutes=20):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    log = folder / (deck.stem + ".log")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                          timeout=60 * minutes)
    log.write_text(done.stdout + done.stderr)
    failed = [line for line in done.stdout.splitlines() if line.lstrip().lower().startswith(("error", "fatal"))]
    if done.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed on {deck}: {(failed or ['exit code %d' % done.returncode])[0]}")
    return done.stdout


def _includes(header, netlist, ladder):
    lines = []
    for path in (header, netlist):
        if path is not None:
            if not Path(path).is_file():
                raise FileNotFoundError(path)
            lines.append(f'.include "{Path(path).resolve()}"')
    lines.append(f'.include "{Path(ladder).resolve()}"')
    return lines


def sparameters(output, header=None, netlist=None, ladder=LADDER, step=5e6, stop=8e9, folder=None):
    """Run the ladder in ngspice .ac with 50 ohm ports and write an 8-port Touchstone file.

    The deck, its log and its table stay in folder, by default the output's own folder.
    """
    output = Path(output)
    count = int(round(stop / step))
    folder = Path(folder) if folder is not None else output.parent
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* channel S-parameters", *_includes(header, netlist, ladder)]
    probes = []
    for driven in range(len(PORTS)):
        nodes = [f"d{driven}_{port}" for port in PORTS]
        lines.append(f"X{driven} {' '.join(nodes)} channel")
        for k, node in enumerate(nodes):
            if k == driven:
                lines += [f"V{driven} e{driven} 0 dc 0 ac 1", f"Rs{driven}_{k} e{driven} {node} {PORT_RESISTANCE}"]
            else:
                lines.append(f"Rs{driven}_{k} {node} 0 {PORT_RESISTANCE}")
        probes += [f"v({node})" for node in nodes]
    table = folder / "sparameters.txt"
    lines += [".control", "set num_threads=1", "set wr_singlescale", f"ac lin {count} {step} {count * step}",
              f"wrdata {table} {' '.join(probes)}", ".endc", ".end"]
    deck = folder / "sparameters.sp"
    deck.write_text("\n".join(lines) + "\n")
    _ngspice(deck, folder)
    data = np.loadtxt(table)
    frequency = data[:, 0]
    volts = data[:, 1::2] + 1j * data[:, 2::2]
    n = len(PORTS)
    s = np.zeros((len(frequency), n, n), complex)
    for driven in range(n):
        # 1 V behind 50 ohm sends a 0.5 V incident wave
        s[:, :, driven] = 2 * volts[:, driven * n:(driven + 1) * n]
        s[:, driven, driven] -= 1
    network = skrf.Network(frequency=frequency, s=s, z0=PORT_RESISTANCE, f_unit="Hz", name="channel")
    output.parent.mkdir(parents=True, exist_ok=True)
    stem = output.with_suffix("") if output.suffix.lower() == ".s8p" else output
    network.write_touchstone(str(stem), skrf_comment=False)
    return stem.with_suffix(".s8p")


def differential_sparameters(folder, header=None, netlist=None, ladder=LADDER, step=5e6, stop=8e9):
    """SDD21 and FEXT of the ladder on the grid of sparameters, from one .ac with the victim pair and the
    aggressor pair each driven differentially in its own copy. Returns (frequency, sdd21, fext)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    count = int(round(stop / step))
    lines = ["* channel differential transfers", *_includes(header, netlist, ladder)]
    probes = []
    for copy, driven in (("victim", "vtx"), ("aggressor", "atx")):
        nodes = [f"{copy}_{port}" for port in PORTS]
        lines.append(f"X{copy} {' '.join(nodes)} channel")
        for port, node in zip(PORTS, nodes):
            if port.startswith(driven):
                phase = " 180" if port.endswith("_n") else ""
                lines += [f"V{node} e_{node} 0 dc 0 ac 1{phase}", f"R{node} e_{node} {node} {PORT_RESISTANCE}"]
            else:
                lines.append(f"R{node} {node} 0 {PORT_RESISTANCE}")
        probes += [f"v({copy}_vrx_p)", f"v({copy}_vrx_n)"]
    table = folder / "transfers.txt"
    table.unlink(missing_ok=True)
    lines += [".control", "set num_threads=1", "set wr_singlescale", f"ac lin {count} {step} {count * step}",
              f"wrdata {table} {' '.join(probes)}", ".endc", ".end"]
    deck = folder / "transfers.sp"
    deck.write_text("\n".join(lines) + "\n")
    _ngspice(deck, folder)
    try:
        data = np.loadtxt(table, ndmin=2)
    except (OSError, ValueError) as error:
        raise ChannelDataError(f"{table} is missing or garbled: {error}") from error
    if data.shape != (count, 1 + 2 * len(probes)) or not np.all(np.isfinite(data)):
        raise ChannelDataError(f"{table} holds {data.shape} values, not {count} rows of {1 + 2 * len(probes)}")
    frequency = data[:, 0]
    volts = data[:, 1::2] + 1j * data[:, 2::2]

    # +-1 V behind 50 ohm sends a unit differential wave, so the matched pair's voltage is the transfer
    sdd21, fext = volts[:, 0] - volts[:, 1], volts[:, 2] - volts[:, 3]
    if np.any(np.diff(frequency) <= 0) or frequency[0] > 20e6 or frequency[-1] < 4e9:
        raise ChannelDataError(f"{table} does not cover 20 MHz to 4 GHz on a rising grid")
    if max(np.abs(sdd21).max(), np.abs(fext).max()) > 1.01:
        raise ChannelDataError(f"{table} is not passive")
    return frequency, sdd21, fext


def load(path):
    """An 8-port channel as a scikit-rf Network, with its data checked."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no S-parameter file at {path}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise ChannelDataError(f"{path} is not a readable Touchstone file: {error}") from error
    if network.nports != len(PORTS):
        raise ChannelDataError(f"{path} has {network.nports} ports, not {len(PORTS)}")
    f = network.f
    if len(f) < 100 or np.any(np.diff(f) <= 0) or f[0] > 20e6 or f[-1] < 4e9:
        raise ChannelDataError(f"{path} does not cover 20 MHz to 4 GHz on a rising grid")
    if not np.all(np.isfinite(network.s)):
        raise ChannelDataError(f"{path} holds values that are not finite")
    gain = np.linalg.svd(network.s, compute_uv=False).max()
    if gain > 1.01:
        raise ChannelDataError(f"{path} is not passive (largest singular value {gain:.3f})")
    return network


def differential(network, to_ports, from_ports):
    """Mixed-mode transfer between two port pairs, each given as (p, n) port names."""
    (op, on), (ip, i_n) = [(PORTS.index(p), PORTS.index(n)) for p, n in (to_ports, from_ports)]
    s = network.s
    return 0.5 * (s[:, op, ip] - s[:, op, i_n] - s[:, on, ip] + s[:, on, i_n])


def sdd21(network):
    return differential(network, ("vrx_p", "vrx_n"), ("vtx_p", "vtx_n"))


def fext(network):
    return differential(network, ("vrx_p", "vrx_n"), ("atx_p", "atx_n"))


# FIT


@dataclasses.dataclass
class Fit:
    delay: float  # s
    poles: np.ndarray  # rad/s, one of each complex pair
    residues: np.ndarray
    constant: float
    rms_error: float = 0.0

    def _terms(self):
        for pole, residue in zip(self.poles, self.residues):
            yield pole, residue, 2 if pole.imag != 0 else 1

    def rational(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        h = np.full(s.shape, self.constant, dtype=complex)
        for pole, residue, count in self._terms():
            h += residue / (s - pole)
            if count == 2:
                h += np.conj(residue) / (s - np.conj(pole))
        return h

    def response(self, frequency):
        return self.rational(frequency) * np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) * self.delay)

    def step(self, t):
        """Step response of the rational part, zero before t = 0."""
        t = np.asarray(t, dtype=float)
        tp = np.maximum(t, 0)
        out = np.full(t.shape, self.constant)
        for pole, residue, count in self._terms():
            out = out + count * (residue / pole * (np.exp(pole * tp) - 1)).real
        return np.where(t > 0, out, 0.0)

    def ramp(self, t):
        """Integral of the step response."""
        t = np.asarray(t, dtype=float)
        tp = np.maximum(t, 0)
        out = self.constant * tp
        for pole, residue, count in self._terms():
            out = out + count * (residue / pole * ((np.exp(pole * tp) - 1) / pole - tp)).real
        return np.where(t > 0, out, 0.0)

    def pulse(self, time, ui, edge=0.0):
        """Response to a unit pulse of width ui whose linear edges take edge seconds from 0 to 100 %."""
        t = np.asarray(time, dtype=float) - self.delay
        if edge > 0:
            rise = lambda x: (self.ramp(x + edge / 2) - self.ramp(x - edge / 2)) / edge
        else:
            rise = self.step
        return rise(t) - rise(t - ui)


def _onset(frequency, response, fraction=0.01):
    """Time at which the impulse response first reaches a fraction of its peak."""
    step = frequency[1] - frequency[0]
    grid = np.arange(0, frequency[-1] + step / 2, step)
    h = np.interp(grid, frequency, response.real) + 1j * np.interp(grid, frequency, response.imag)
    h *= np.hanning(2 * len(grid) - 1)[len(grid) - 1:]
    impulse = np.fft.irfft(h)
    dt = 1 / (step * len(impulse))
    size = np.abs(impulse)
    peak = np.argmax(size)
    before = np.nonzero(size[:peak] < fraction * size[peak])[0]
    return (before[-1] + 1 if len(before) else 0) * dt


def fit(frequency, response, real_poles=2, complex_poles=6, top=4e9):
    """Vector-fit a transfer function with its delay taken out, and put the delay back."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    delay = _onset(frequency, response)
    keep = (frequency > 0) & (frequency <= top)
    f = frequency[keep]
    h = response[keep] * np.exp(2j * np.pi * f * delay)
    network = skrf.Network(frequency=f, s=h[:, None, None], z0=PORT_RESISTANCE, f_unit="Hz")
    fitter = VectorFitting(network)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        fitter.vector_fit(n_poles_real=real_poles, n_poles_cmplx=complex_poles, init_pole_spacing="log")
    model = Fit(delay, np.asarray(fitter.poles), np.asarray(fitter.residues)[0], float(np.real(fitter.constant_coeff[0])))
    if np.any(model.poles.real >= 0):
        raise ChannelDataError("the fit has an unstable pole")
    model.rms_error = float(np.sqrt(np.mean(np.abs(model.rational(f) - h) ** 2)))
    return model


def pulse_response(model, ui=800e-12, step=5e-12, span=100e-9, edge=0.0, amplitude=1.0):
    """Sampled response to one UI at the chosen time step, with the channel's delay in it."""
    if step <= 0 or ui <= 0 or span <= ui:
        raise ValueError("step, ui and span must be positive and span longer than ui")
    time = np.arange(0, span, step)
    return time, amplitude * model.pulse(time, ui, edge)


def fft_pulse(frequency, response, ui=800e-12, edge=0.0, amplitude=1.0, count=None):
    """Pulse response by an inverse FFT of the sampled transfer function (uniform grid from zero or from one
    step, where the first point's real part stands in at zero). A count of samples a period above twice the
    grid's length pads the transfer with zeros above its last point."""
    frequency = np.asarray(frequency, dtype=float)
    step = frequency[1] - frequency[0]
    if not np.allclose(np.diff(frequency), step, rtol=1e-6) or frequency[0] > 1.01 * step:
        raise ValueError("the FFT needs a uniform grid that starts at zero or at one step")
    if frequency[0] == 0:
        h, grid = np.asarray(response), frequency
    else:
        h = np.concatenate([[response[0].real], response])
        grid = np.concatenate([[0.0], frequency])
    if count is not None and count < 2 * (len(grid) - 1):
        raise ValueError("count is too small for the transfer's grid")
    spectrum = amplitude * ui * np.sinc(grid * ui) * np.sinc(grid * edge) * np.exp(-1j * np.pi * grid * ui)
    values = np.fft.irfft(h * spectrum, count)
    dt = 1 / (step * len(values))
    return np.arange(len(values)) * dt, values / dt


# FIGURE


def plot_loss(network, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = network.f
    keep = f <= 3e9
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=110)
    axes.plot(f[keep] / 1e9, 20 * np.log10(np.abs(sdd21(network)[keep])), label="SDD21")
    axes.plot(f[keep] / 1e9, 20 * np.log10(np.abs(fext(network)[keep])), label="FEXT")
    axes.axvline(NYQUIST / 1e9, color="grey", linestyle=":")
    axes.annotate("625 MHz", (NYQUIST / 1e9, -5), xytext=(4, 0), textcoords="offset points", color="grey")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB")
    axes.set_xlim(0, 3)
    axes.set_ylim(-70, 0)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m model.channel")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("ladder", help="write channel/channel.sp")
    run = commands.add_parser("sparameters", help="run the ladder and write an .s8p file")
    run.add_argument("output")
    run.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    run.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    plot = commands.add_parser("plot", help="draw SDD21 and FEXT")
    plot.add_argument("touchstone")
    plot.add_argument("output")
    options = parser.parse_args(arguments)

    if options.command == "ladder":
        LADDER.write_text(ladder_netlist())
    elif options.command == "sparameters":
        print(sparameters(options.output, options.header, options.netlist))
    else:
        plot_loss(load(options.touchstone), options.output)


if __name__ == "__main__":
    main()
