#!/usr/bin/env python3
import json
import os
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lane import cost, measure, operating, ports, record, spice  # noqa: E402
from model import blocks as model_blocks  # noqa: E402
from model import channel, codes, replay, sources, stateye  # noqa: E402

UI = 800e-12
PERIOD = 4 * UI
# CI compares one PRBS7 period; make lane508 sets four, so that every slicer sees every pattern.
BITS_CHECKED = int(os.environ.get("LANE_BITS_CHECKED", "127"))
PRBS_PERIOD = 127
# The lane starts late in the pattern, on the pads of the front-end trace, whose channel carries the
# pattern's history from bit 0, and this long before the window's first sampling instant. From its start
# the summers' common mode rose 22 mV and settled within 0.5 mV in about 40 ns at tt.
CIRCUIT_SETTLE = 40e-9
WORD_BITS = 20
TRAIL_MARGIN_BITS = 2
TAIL_LIMIT = 1e-3
TAP_CODES = (0, 8, 16, 32, 48, 64, 80, 96, 112, 127)
HELD_CM = 1.1
HELD_LEVELS = (-0.3, -0.2, -0.1, -0.05, 0.05, 0.1, 0.2, 0.3)  # V differential, the held-sample range
TAP_SMALL = 0.05
TAP_HOLD = 1e6  # s of pseudo-time at each held level
PHASE_CODE = 0
PHASE_PERIODS = 9  # from the operating point; the clock buffers' coupling settles within 1 ps in eight at slow
PHASE_READ = 3  # periods read at the end; the 25 ps step alone moves an instant by up to 4 ps
PHASE_TOLERANCE = 2e-12  # drift a period over the periods read
LANE_STEP = 25e-12
PHASE_STEP = LANE_STEP  # the instants as the lane's own time step gives them
STEP_HIGH = 100  # UI, the front-end pulse ends two short of it
FRONT_END_SWEEPS = ("dec 10 100 5meg", "lin 200 10meg 2g", "lin 200 2.02g 6g")
FRONT_END_PERIOD = 40e-6  # s, four time constants of the coupling capacitors into the terminations
KICK_QUIET, KICK_SPAN = 8, 10  # UI before the step, and after it to the last kick read
STATE_PERIODS = 8
MAIN_CODE = 127
LANE_NETLIST = ROOT / "blocks" / "rx_lane.sp"
CLOCK_NETS = ({"oi_p", "oi_n", "oq_p", "oq_n", "esck", "ctle_p", "ctle_n"} | {f"p{k}" for k in range(4)}
              | {f"sck{k}" for k in range(4)} | {f"h{k}_{side}" for k in range(4) for side in ("p", "n")})
START_DELAY = UI / 2  # clocks and data both start half a UI late, so t = 0 lies between clock edges
TRACK_STATUS = 0x5
# Seven near bits, a 50 uV grid for the rest and a 4 ps phase step keep a slicer's margin near 20 CPU s.
EYE_OPTIONS = {"near_bits": 7, "resolution": 50e-6, "step": 4e-12}
RECORD_STEP = 2e-12
EYE_SHIFT_STEP = 5e-12
BATHTUB_STEP = 8e-12
BLOCK_DECKS = ("th_quad_hold", "th_quad_noise", "ctle_noise", "summer_noise", "slicer_dc_record",
               "slicer_eslicer_record", "slicer_noise_record")


class Corner:
    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SystemExit(f"lane bench: {missing} is not set, run it through signoff")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"lane bench: {path} is missing")
        self.cells = self.netlist.read_text()


# DECK PIECES


def deck_start(corner, title, lane=False):
    lines = [f"{title} at {corner.name}", f".include {corner.header}", f".include {corner.netlist}",
             f".include {ROOT / 'channel' / 'channel.sp'}"]
    supply = "vdd"
    if lane:
        lines.append(f".include {ROOT / 'blocks' / 'rx_lane.sp'}")
        # A top-level net named vdd reached the lane's leaves as the literal node {vdd}.
        supply = "vdd_lane"
    # Default gmin stepping. Source stepping alone once settled a bias node on xhigh_po
    # resistors at -185 V, which the body resistance's voltage term makes self-consistent.
    lines += [".option klu", "", "* SUPPLIES", f"Vdd {supply} 0 {{vdd}}", "Vbench bench 0 {vdd}",
              "", "* REFERENCE", "Iref bench iref 20u", "Rref bench iref 100meg"]
    return lines


def clock_sources(vdd, stop, settled=False):
    """The bench's quadrature clocks to stop, as behavioural sources of the same corners as a pulse train.

    Settled, each pair rests at its crossing level until its first edge, so the operating point leaves the
    AC-coupled clock buffers at their running average rather than a full swing off it.
    """
    low, high = vdd - 0.6, vdd - 0.2
    rise = 40e-12 / 0.6
    lines = ["", "* QUADRATURE CLOCKS"]
    for name, lag in (("ci", 0.0), ("cq", UI)):
        start = lag + START_DELAY - rise / 2
        for side, (first, second) in (("p", (low, high)), ("n", (high, low))):
            times, volts = [0.0], [0.5 * (low + high) if settled else first]
            edge = start
            while edge < stop + PERIOD:
                times += [edge, edge + rise, edge + PERIOD / 2, edge + PERIOD / 2 + rise]
                volts += [volts[-1] if edge == start else first, second, second, first]
                edge += PERIOD
            lines += sources.pwl_lines(f"{name}_{side}", f"{name}_{side}_src", times, volts, behavioural=True)
            lines.append(f"R{name}_{side} {name}_{side}_src {name}_{side} 50")
    return lines


def code_source(node, value, vdd):
    level = vdd if value else 0.0
    return [f"Vcode_{node} code_{node} 0 {level:.4f}", f"Rcode_{node} code_{node} {node} 1k"]


def code_sources(names_and_values, vdd):
    lines = ["", "* CODES"]
    for node, value in names_and_values:
        lines += code_source(node, value, vdd)
    return lines


def data_pair(folder, stem, bits, common_mode=0.0, delay=0.0, behavioural=False):
    path = folder / f"{stem}.sp"
    offset = sources.write_pair(path, stem, bits, common_mode, delay=delay, behavioural=behavioural)
    return path, offset


def lane_data(folder, count):
    """PRBS7 on the victim and PRBS15 on the aggressor through 50 ohm per side to vtx and atx, as the lane
    runs them. Returns the deck lines, the victim's bits and bit 0's edge centre."""
    sent = sources.prbs7(count)
    # Behavioural sources set no breakpoint at every data edge, which cost the lane a quarter of its
    # time points; the single step of the front-end runs is faster with its breakpoint.
    victim, offset = data_pair(folder, "victim_source", sent, delay=START_DELAY, behavioural=True)
    aggressor, _ = data_pair(folder, "aggressor_source", sources.prbs15(count), delay=START_DELAY,
                             behavioural=True)
    lines = [f".include {victim}", f".include {aggressor}", "", "* DATA",
             "Xvictim vsrc_p vsrc_n victim_source", "Rvictim_p vsrc_p vtx_p 50", "Rvictim_n vsrc_n vtx_n 50",
             "Xaggressor asrc_p asrc_n aggressor_source", "Raggressor_p asrc_p atx_p 50",
             "Raggressor_n asrc_n atx_n 50"]
    return lines, sent, offset


def run(folder, name, lines):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return spice.run(deck)


# TAP TRANSFER


def tap_transfer(corner):
    """Summer output against the held differential input of each tap at each DAC code.

    Returns the small-signal gains that the code search uses and the transfer over the held range.
    """
    folder = corner.folder
    lines = deck_start(corner, "summer tap transfer")
    lines += ["", "* BLOCKS", "Xbias iref ib_ctle ib_th ib_pre ib_main ib_post ib_pi vdd 0 bias",
              "Rload_ctle ib_ctle 0 30k", "Rload_th ib_th 0 30k", "Rload_pi ib_pi 0 30k"]
    for tap in ports.TAPS:
        lines.append(f"Xdac_{tap} " + " ".join(f"{tap}_b{k}" for k in range(7)) + f" ib_{tap} "
                     + " ".join(f"io_{tap}{k}" for k in range(4)) + " "
                     + " ".join(f"ic_{tap}{k}" for k in range(4)) + " vdd 0 tapdac")
    lines.append("Xsum pre_p pre_n main_p main_n post_p post_n io_pre0 io_main0 io_post0 "
                 "ic_pre0 ic_main0 ic_post0 sp sm so out_p out_n vdd 0 summer")
    for k in (1, 2, 3):
        for tap in ports.TAPS:
            lines += [f"Rdump_io_{tap}{k} io_{tap}{k} vdd 1k", f"Rdump_ic_{tap}{k} ic_{tap}{k} vdd 1k"]

    # The held level steps through HELD_LEVELS about HELD_CM, one TAP_HOLD each, on a short ramp. pwl()
    # sets no breakpoints and runs on along its last segment, so the last level is held far past the run.
    steps = [(0.0, HELD_LEVELS[0])]
    for k in range(1, len(HELD_LEVELS)):
        steps += [(k * TAP_HOLD, HELD_LEVELS[k - 1]), ((k + 1e-6) * TAP_HOLD, HELD_LEVELS[k])]
    steps.append((1e3 * TAP_HOLD, HELD_LEVELS[-1]))
    lines += ["", "* HELD SAMPLES", "Bheld held 0 V = pwl(time, "
              + ", ".join(f"{t:.6e}, {HELD_CM + level:.4f}" for t, level in steps) + ")"]
    for tap in ports.TAPS:
        lines.append(f"Vselect_{tap} select_{tap} 0 0")
        for side, sign in (("p", "+"), ("n", "-")):
            lines += [f"B{tap}_{side} {tap}_{side}_src 0 V = {HELD_CM} {sign} v(select_{tap}) * (v(held) - {HELD_CM})"
                      " / 2", f"R{tap}_{side} {tap}_{side}_src {tap}_{side} 100"]
    codes_and_signs = [(f"{tap}_b{k}", 0) for tap in ports.TAPS for k in range(7)]
    codes_and_signs += [("sp", 0), ("sm", 0), ("so", 0)]
    lines += code_sources(codes_and_signs, corner.vdd)

    # ngspice 45 starts every point of a DC sweep afresh with gmin stepping, so each code runs as a
    # transient over pseudo-time instead. At steps of half a TAP_HOLD the charge terms vanish, and every
    # point is the operating point at its inputs, reached by Newton from the point before. A row is read from
    # the second point at a level, because the first Newton solution after a step lay up to 0.3 mV off at
    # tt. A code change inside a run failed to converge, so every code starts from an operating point of its
    # own.
    lines += ["", ".option method=gear maxord=1 trtol=1e30 noopiter"]
    control = [".control", "set filetype=binary"]
    runs = []
    for tap in ports.TAPS:
        control.append(f"alter vselect_{tap} dc = 1")
        for code in TAP_CODES:
            for k, bit in enumerate(ports.bits_of(code, 7)):
                control.append(f"alter vcode_{tap}_b{k} dc = {corner.vdd * bit:.4f}")
            runs.append((tap, code, folder / f"taps_{tap}_{code}.raw"))
            control += [f"tran {TAP_HOLD:.0e} {len(HELD_LEVELS) * TAP_HOLD:.0e} 0 {TAP_HOLD / 2:.0e}",
                        f"write {runs[-1][2]}"]
        for k in range(7):
            control.append(f"alter vcode_{tap}_b{k} dc = 0")
        control.append(f"alter vselect_{tap} dc = 0")
    control += [".endc", ".end"]
    run(folder, "taps", lines + control)

    rows = {}
    levels = tuple(round(level, 3) for level in HELD_LEVELS)
    for tap, code, raw in runs:
        data = spice.read_raw(raw)
        operating.check_rails(data, corner.vdd, "taps")
        try:
            found = ports.tap_rows(data, corner.vdd, TAP_CODES, levels)
        except ports.PortError as error:
            raise spice.SimulationError(f"{raw.name}: {error}")
        if set(found) != {(tap, code, level) for level in levels}:
            raise spice.SimulationError(f"{raw.name} holds {sorted(found)}, not {tap} at code {code}")
        rows.update(found)
    table = ["tap code held_mv out_v"] + [f"{tap} {code} {level * 1e3:.0f} {value:.9f}"
                                          for (tap, code, level), value in sorted(rows.items())]
    (folder / "taps.txt").write_text("\n".join(table) + "\n")
    try:
        return ports.tap_tables(rows, TAP_CODES, levels, TAP_SMALL)
    except ports.PortError as error:
        raise spice.SimulationError(str(error))


# SAMPLING INSTANTS AND TRACK-AND-HOLD GAIN


def instance(corner, name, cell, nets):
    """Instance of cell with the ports in the netlist's order. A port keeps its own name as its net unless
    nets maps it, and vss goes to ground."""
    try:
        names = ports.subckt_ports(corner.cells, cell)
    except ports.PortError as error:
        raise SystemExit(f"lane bench: {error} in {corner.netlist}")
    return f"{name} " + " ".join(nets.get(port.lower(), "0" if port.lower() == "vss" else port.lower())
                                 for port in names) + f" {cell}"


def lane_wires(nets):
    """rx_lane's wire capacitors on these nets. A net without one fails, so a renamed net cannot leave a deck
    unloaded."""
    found = {}
    for line in LANE_NETLIST.read_text().splitlines():
        parts = line.split()
        if len(parts) >= 4 and parts[0].lower().startswith("cw_") and parts[1].lower() in nets:
            found[parts[1].lower()] = f"{parts[0]} {parts[1].lower()} 0 {parts[3]}"
    missing = sorted(set(nets) - set(found))
    if missing:
        raise SystemExit(f"lane bench: rx_lane has no wire capacitor on {', '.join(missing)}")
    return [found[net] for net in sorted(found)]


def clock_blocks(corner):
    """pi, ckbuf and th_quad with the instance names and net names of rx_lane, and the lane's wires on the
    clock nets."""
    clock_nets = {"oi_p", "oi_n", "oq_p", "oq_n", "esck"} | {f"p{k}" for k in range(4)} | {f"sck{k}" for k in range(4)}
    lines = [instance(corner, "Xpi", "pi", {**{f"c{k}": f"pi_c{k}" for k in range(7)}, "iref": "ib_pi"}),
             instance(corner, "Xckbuf", "ckbuf", {}),
             instance(corner, "Xth", "th_quad", {"in_p": "ctle_p", "in_n": "ctle_n", "ib": "ib_th"})]
    lines += [f"Cload_{clock} {clock} 0 20f" for clock in ("sck0", "sck1", "sck2", "sck3", "esck")]
    return lines + lane_wires(clock_nets)


def sampling_phases(corner):
    """Sampling instants of the four slices at interpolator code 0, P0's rise before them, and the
    track-and-hold gain, with pi, ckbuf and th_quad on the bench clocks and the lane's wires.

    The interpolator table is the line of 25 ps a code through code 0. In runs of this deck at tt, slow and
    fast, codes 32, 64 and 96 lay within 0.6 ps of that line, far inside the table's ripple within a quadrant.
    """
    folder = corner.folder
    lines = deck_start(corner, "sampling instants")
    lines += ["", "* BLOCKS", "Xbias iref ib_ctle ib_th ib_pre ib_main ib_post ib_pi vdd 0 bias",
              "Rload_ctle ib_ctle 0 30k", "Rload_pre ib_pre 0 30k", "Rload_main ib_main 0 30k",
              "Rload_post ib_post 0 30k"]
    lines += clock_blocks(corner)
    lines += ["Vin_p in_p_src 0 0.475", "Rin_p in_p_src ctle_p 400", "Vin_n in_n_src 0 0.425",
              "Rin_n in_n_src ctle_n 400"]
    stop = PHASE_PERIODS * PERIOD
    lines += clock_sources(corner.vdd, stop, settled=True)
    lines += code_sources([(f"pi_c{k}", (codes.gray(PHASE_CODE) >> k) & 1) for k in range(7)], corner.vdd)
    operating_raw, raw = folder / "phases_op.raw", folder / "phases.raw"
    probes = ["p0", "sck0", "sck1", "sck2", "sck3", "oi_p", "oi_n", "oq_p", "oq_n", "h0_p", "h0_n", "xckbuf.vb"]
    probes += [f"xth.trk{k}" for k in range(4)]
    saved = " ".join(f"v({node})" for node in probes)
    control = [".control", "set filetype=binary", "op", f"write {operating_raw}", f"tran {PHASE_STEP:.4g} {stop:.4g}",
               f"write {raw} {saved}", ".endc", ".end"]
    run(folder, "phases", lines + control)
    operating.check_rails(spice.read_raw(operating_raw), corner.vdd, "phases operating point")
    data = spice.read_raw(raw)
    operating.check_rails(data, corner.vdd, "phases")
    return phase_table(data, corner.vdd)


def phase_table(data, vdd):
    """The instants at the code, each the mean over the last PHASE_READ periods referred to the last, after
    the settling check on their drift."""
    t = data["time"]
    level = vdd / 2
    try:
        falls = [measure.falling_edges(t, data[f"v(xth.trk{k})"], level) for k in range(4)]
        rises = measure.rising_edges(t, data["v(p0)"], level)
    except (KeyError, measure.MeasurementError) as error:
        raise spice.SimulationError(f"sampling instants: {error}")
    held = data["v(h0_p)"] - data["v(h0_n)"]
    end = t[-1] - PERIOD / 2
    last = falls[0][(falls[0] >= end - PHASE_READ * PERIOD) & (falls[0] < end)]
    if last.size != PHASE_READ:
        raise spice.SimulationError(f"slice 0 sampled {last.size} times in the last {PHASE_READ} periods")
    drift = abs((last[-1] - last[0]) / (PHASE_READ - 1) - PERIOD)
    if drift > PHASE_TOLERANCE:
        raise spice.SimulationError(f"the clock path has not settled: its instants drift {drift * 1e12:.1f} ps a "
                                    "period")
    referred = (PHASE_READ - 1 - np.arange(PHASE_READ)) * PERIOD
    row = [float(np.mean(last + referred))]
    for k in (1, 2, 3):
        later = []
        for fall in last:
            found = falls[k][(falls[k] > fall) & (falls[k] < fall + PERIOD)]
            if found.size == 0:
                raise spice.SimulationError(f"slice {k} did not sample after slice 0")
            later.append(found[0])
        row.append(float(np.mean(np.array(later) + referred)))
    before = []
    for fall in last:
        found = rises[rises < fall]
        if found.size == 0:
            raise spice.SimulationError("no P0 rise before slice 0's instant")
        before.append(found[-1])
    p0 = float(np.mean(np.array(before) + referred))
    gain = float(np.interp(last[-1] + 1e-9, t, held)) / 0.05
    return np.array([PHASE_CODE]), np.array([row]), np.array([p0]), gain


# FRONT-END PULSE


def phase_sources(vdd, held=False):
    """CMOS sampling phases for block benches, 50 ps edges through 100 ohm. Held, p0 stays high and the
    others low, so slice 0 tracks throughout and the CTLE always carries one slice."""
    lines = ["", "* SAMPLING PHASES"]
    for k in range(4):
        if held:
            lines.append(f"Vp{k} p{k}_src 0 {vdd if k == 0 else 0:.4f}")
        else:
            start = PERIOD + k * UI - 25e-12
            lines.append(f"Vp{k} p{k}_src 0 pulse(0 {vdd:.4f} {start:.4g} 50p 50p {PERIOD / 2 - 50e-12:.4g} "
                         f"{PERIOD:.4g})")
        lines.append(f"Rp{k} p{k}_src p{k} 100")
    return lines


def front_end_fixture(corner, held):
    """Channel module, rx_term, ctle and th_quad on the bias, as in the lane, with the phases of
    phase_sources. The deck drives vtx and atx through 50 ohm per side."""
    lines = ["Xmodule vtx_p vtx_n pad_p pad_n atx_p atx_n vdd 0 channel_module",
             "", "* BLOCKS", "Xbias iref ib_ctle ib_th ib_pre ib_main ib_post ib_pi vdd 0 bias",
             "Rload_pre ib_pre 0 30k", "Rload_main ib_main 0 30k", "Rload_post ib_post 0 30k",
             "Xterm pad_p pad_n vcm vdd 0 rx_term",
             "Xctle pad_p pad_n cal ctle_p ctle_n ib_ctle vdd 0 ctle",
             "Rload_pi ib_pi 0 30k",
             instance(corner, "Xth", "th_quad", {"in_p": "ctle_p", "in_n": "ctle_n", "ib": "ib_th"})]
    lines += lane_wires({"ctle_p", "ctle_n"})
    lines += phase_sources(corner.vdd, held)
    return lines + code_sources([("cal", 0)], corner.vdd)


def step_run(corner, name, held):
    """A step on the victim through the channel to the CTLE output, loaded by the track-and-hold, with the
    aggressor at rest. The source starts at its mean, falls to its low level in the first UI and steps up
    KICK_QUIET UIs later. Returns the run and the time of the step's edge."""
    folder = corner.folder
    bits = [0] * KICK_QUIET + [1] * (KICK_SPAN + 1)
    victim, offset = data_pair(folder, "step_source", bits)
    lines = deck_start(corner, "front-end step")
    lines += [f".include {victim}", "", "* DATA", "Xsrc src_p src_n step_source",
              "Rsrc_p src_p vtx_p 50", "Rsrc_n src_n vtx_n 50", "Rquiet_p atx_p 0 50", "Rquiet_n atx_n 0 50"]
    lines += front_end_fixture(corner, held)
    operating_raw, raw = folder / f"{name}_op.raw", folder / f"{name}.raw"
    stop = offset + (KICK_QUIET + KICK_SPAN) * UI + 50e-12
    saved = ("v(ctle_p) v(ctle_n) v(pad_p) v(pad_n) v(vcm) v(h0_p) v(h0_n) v(h1_p) v(h1_n) v(h2_p) v(h2_n) v(h3_p) "
             "v(h3_n) v(xth.xs0.hold_p) v(xth.xs0.hold_n)")
    lines += [".control", "set filetype=binary", "op", f"write {operating_raw}", f"tran 10p {stop:.6g}",
              f"write {raw} {saved}", ".endc", ".end"]
    run(folder, name, lines)
    operating.check_rails(spice.read_raw(operating_raw), corner.vdd, f"{name} operating point")
    data = spice.read_raw(raw)
    operating.check_rails(data, corner.vdd, name)
    operating.check_vcm(data["v(vcm)"][0], corner.vdd, name)
    if data["time"][-1] < stop - 1e-12:
        raise spice.SimulationError(f"{name} stopped at {data['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    return data, offset + KICK_QUIET * UI


def front_end_transfers(corner):
    """Transfers from the victim's and the aggressor's source EMF to the CTLE output and slice 0's hold
    capacitor, from one .ac of the step run's circuit with slice 0 held in track, and its operating point."""
    folder = corner.folder
    lines = deck_start(corner, "front-end transfer")
    lines += ["", "* DATA"]
    for pair, source in (("vtx", "victim"), ("atx", "aggressor")):
        lines += [f"V{source}_p {source}_p 0 dc 0 ac 0", f"V{source}_n {source}_n 0 dc 0 ac 0 180",
                  f"R{source}_p {source}_p {pair}_p 50", f"R{source}_n {source}_n {pair}_n 50"]
    lines += front_end_fixture(corner, held=True)
    operating_raw = folder / "front_end_op.raw"
    saved = "v(ctle_p) v(ctle_n) v(xth.xs0.hold_p) v(xth.xs0.hold_n)"
    # Saving four nodes instead of every node halves the time of each frequency point.
    control = [".control", "set filetype=binary", "op", f"write {operating_raw}", f"save {saved}"]
    raws = {}
    for source, other in (("victim", "aggressor"), ("aggressor", "victim")):
        control += [f"alter @v{source}_p[acmag] = 0.5", f"alter @v{source}_n[acmag] = 0.5",
                    f"alter @v{other}_p[acmag] = 0", f"alter @v{other}_n[acmag] = 0"]
        for index, sweep in enumerate(FRONT_END_SWEEPS):
            raws[source, index] = folder / f"front_end_{source}_{index}.raw"
            control += [f"ac {sweep}", f"write {raws[source, index]} {saved}"]
    run(folder, "front_end", lines + control + [".endc", ".end"])
    point = spice.read_raw(operating_raw)
    operating.check_rails(point, corner.vdd, "front-end operating point")
    operating.check_vcm(point["v(vcm)"], corner.vdd, "front-end operating point")
    transfers = {}
    for source in ("victim", "aggressor"):
        sweeps = [spice.read_raw(raws[source, index]) for index in range(len(FRONT_END_SWEEPS))]
        frequency = np.concatenate([sweep["frequency"] for sweep in sweeps])
        frequency, first = np.unique(frequency, return_index=True)
        for node in ("ctle", "xth.xs0.hold"):
            values = np.concatenate([sweep[f"v({node}_p)"] - sweep[f"v({node}_n)"] for sweep in sweeps])
            transfers[source, node] = values[first]
        transfers[source, "frequency"] = frequency
    return transfers, point


def front_end_pulse(corner):
    """Victim and aggressor pulses at the CTLE output with slice 0 held in track, and the clocked
    track-and-hold's kick.

    Returns the pulses on a 5 ps grid from the symbol's edge, the victim pulse on slice 0's hold capacitor,
    the pad common mode, and the kick.
    """
    grid = np.arange(0, (STEP_HIGH - 2) * UI, 5e-12)
    transfers, point = front_end_transfers(corner)
    pulses = {}
    try:
        for source, node in (("victim", "ctle"), ("aggressor", "ctle"), ("victim", "xth.xs0.hold")):
            pulses[source, node] = record.transfer_pulse(transfers[source, "frequency"], transfers[source, node],
                                                         grid, FRONT_END_PERIOD)
    except record.RecordError as error:
        raise spice.SimulationError(f"front-end pulse: {error}")
    if np.max(np.abs(pulses["victim", "ctle"])) < 1e-3:
        raise spice.SimulationError("the victim's pulse did not reach the CTLE output")
    common_mode = float(0.5 * (point["v(pad_p)"][0] + point["v(pad_n)"][0]))

    # KICK
    # The held reference is a transient too, because the .ac response misses the CTLE's 0.2 % compression
    # at this step, which is as large as the kick left at the sampling edge.
    clocked, edge = step_run(corner, "step_clocked", held=False)
    held, _ = step_run(corner, "step_held", held=True)
    kick = front_end_kick(held["time"], held["v(ctle_p)"] - held["v(ctle_n)"], clocked["time"],
                          clocked["v(ctle_p)"] - clocked["v(ctle_n)"], edge)
    return grid, [pulses["victim", "ctle"], pulses["aggressor", "ctle"]], pulses["victim", "xth.xs0.hold"], \
        common_mode, kick


def front_end_kick(held_time, held, clocked_time, clocked, edge):
    """The T/H kick on the CTLE output against the opening slice's sampling edge.

    The clocked run less the held run is cut around each slice opening in the first UIs after the
    step, where the opening slice's held sample and the CTLE output differ by about the whole step.
    Slice k opens at p(k) and samples at p(k+1) in phase_sources. Returns the time from the sampling
    edge, the largest kick per volt of step, and its peak in V.
    """
    grid = np.arange(-UI, 3 * UI, 5e-12)
    if min(held_time[-1], clocked_time[-1]) < edge + KICK_SPAN * UI:
        raise spice.SimulationError("the step runs end before the last kick is read")
    difference = np.interp(clocked_time, held_time, held)
    difference = clocked - difference
    openings = [PERIOD + k * UI + n * PERIOD for n in range(200) for k in range(4)]
    openings = [t for t in openings if edge + UI < t < edge + 6 * UI]
    if not openings:
        raise spice.SimulationError("no slice opened after the step")
    level = float(np.interp(edge + KICK_SPAN * UI, held_time, held) - np.interp(edge - UI, held_time, held))
    if abs(level) < 1e-3:
        raise spice.SimulationError("the step did not reach the CTLE output")
    traces = []
    for opening in openings:
        sampling = opening + UI
        traces.append(np.interp(sampling + grid, clocked_time, difference))
    traces = np.array(traces)

    # Traces overlap by three UI, so the same kick can be the largest in several of them. The earliest
    # of those is taken rather than whichever float rounding favours.
    largest = np.max(np.abs(traces), axis=1)
    worst = int(np.nonzero(largest >= largest.max() * (1 - 1e-6))[0][0])
    return grid, traces[worst] / level, float(np.max(np.abs(traces)))


# BLOCK DECKS


def block_deck(corner, name):
    """One of the project's block benches at this corner, its figures as printed.

    The deck runs in its own folder with the corner's header and cells in front of it, as signoff
    would run it. An operating point it writes must lie within the rails, with the termination's centre
    tap on its divider value, as the benches' own operating-point check asks.
    """
    folder = corner.folder / name
    folder.mkdir(exist_ok=True)
    text = (ROOT / "benches" / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))
    title, _, body = text.partition("\n")
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {corner.header}\n.include {corner.netlist}\n{body}")
    cpu = spice.run(deck)
    point = folder / "op_check.raw"
    if point.exists():
        values = spice.read_raw(point)
        operating.check_rails(values, corner.vdd, f"{name} operating point")
        if "v(vcm)" in values:
            operating.check_vcm(values["v(vcm)"], corner.vdd, f"{name} operating point")
    try:
        return record.figures((folder / f"{name}.log").read_text(), name), cpu
    except record.RecordError as error:
        raise spice.SimulationError(str(error))


def block_figures(corner):
    """T/H, CTLE, summer and slicer figures of the record, from the block benches, and the noise figures that
    the model bench prints for the project rows. The T/H's tracking bandwidth comes from the front-end pulse
    instead, where the hold capacitor follows the CTLE output."""
    found, cpu = {}, 0.0
    for name in BLOCK_DECKS:
        found[name], spent = block_deck(corner, name)
        print(f"# {name}: {spent:.0f} CPU s", flush=True)
        cpu += spent
    try:
        th_sampled_mv, th_noise_mv = record.pick(found["th_quad_noise"], "th_quad_noise", "sampled_noise_mv",
                                                 "output_noise_mv")
        droop_uv, feedthrough_db, pedestal_mv = record.pick(found["th_quad_hold"], "th_quad_hold", "droop_uv",
                                                            "feedthrough_db", "pedestal_mv")
        (ctle_noise_uv,) = record.pick(found["ctle_noise"], "ctle_noise", "input_noise_uv")
        (summer_noise_mv,) = record.pick(found["summer_noise"], "summer_noise", "out_noise_mv")
        offset_mv, e_offset_mv, trim_step_mv = record.pick(found["slicer_dc_record"], "slicer_dc_record",
                                                           "offset_mv", "e_offset_mv", "trim_step_mv")
        (slicer_noise_mv,) = record.pick(found["slicer_noise_record"], "slicer_noise_record", "noise_mv")
        thresholds = record.threshold_table(found["slicer_eslicer_record"], "slicer_eslicer_record")
    except record.RecordError as error:
        raise spice.SimulationError(str(error))
    th = {"th_noise": th_noise_mv * 1e-3, "th_droop": droop_uv * 1e-6,
          "th_feedthrough": 10 ** (feedthrough_db / 20), "th_pedestal": pedestal_mv * 1e-3}
    slicers = record.slicer_entries(offset_mv, e_offset_mv, trim_step_mv, slicer_noise_mv)
    noise = {"ctle_noise": ctle_noise_uv * 1e-6, "summer_noise": summer_noise_mv * 1e-3}
    reported = {"th_sampled_noise_mv": th_sampled_mv, "th_output_noise_mv": th_noise_mv,
                "ctle_input_noise_uv": ctle_noise_uv}
    return th, slicers, thresholds, noise, reported, cpu


# CHANNEL SETTLING


def channel_fits(corner):
    """The ladder's victim and FEXT fits, and the first bit from which the pads carry the periodic PRBS7 within
    1 mV of a lane that had always run.

    The victim's missing history is summed exactly over the pattern, and the aggressor's, which is not
    periodic in the window, is bounded by the sum of its pulse's tail.
    """
    try:
        frequency, thru, coupled = channel.differential_sparameters(corner.folder / "channel", corner.header,
                                                                    corner.netlist)
    except channel.ChannelDataError as error:
        raise spice.SimulationError(f"channel: {error}")
    victim = channel.fit(frequency, thru)
    fext = channel.fit(frequency, coupled)
    t, pulse = channel.pulse_response(victim, ui=UI, amplitude=sources.SWING / 4, span=400e-9)
    _, crosstalk = channel.pulse_response(fext, ui=UI, amplitude=sources.SWING / 4, span=400e-9)
    peak = t[int(np.argmax(pulse))]
    _, fext_samples = codes.cursors(t, crosstalk, peak, UI, before=0, after=int((t[-1] - peak) / UI) - 1)
    try:
        fext_tail = codes.settling_bits(fext_samples, TAIL_LIMIT / 4)
        settle = codes.history_settling_bits(t, pulse, peak, UI, sources.prbs7(PRBS_PERIOD), TAIL_LIMIT,
                                             bound=TAIL_LIMIT / 4)
    except codes.CodeSearchError as error:
        raise spice.SimulationError(f"channel settling: {error}")
    return victim, fext, max(settle, fext_tail)


# LANE START


def clock_state(corner, settings):
    """Node voltages of the front end and the clock path after STATE_PERIODS periods.

    The lane starts from this state, so that the clock buffers' coupling capacitors hold their running
    charge and one slice tracks.
    """
    folder = corner.folder
    lines = deck_start(corner, "clock path start")
    lines += ["", "* BLOCKS", "Xbias iref ib_ctle ib_th ib_pre ib_main ib_post ib_pi vdd 0 bias",
              "Rload_pre ib_pre 0 30k", "Rload_main ib_main 0 30k", "Rload_post ib_post 0 30k",
              "Xterm pad_p pad_n vcm vdd 0 rx_term", "Xctle pad_p pad_n cal ctle_p ctle_n ib_ctle vdd 0 ctle"]
    lines += lane_wires({"ctle_p", "ctle_n"})
    lines += clock_blocks(corner)
    lines += [f"Cload_h{k}_{side} h{k}_{side} 0 60f" for k in range(4) for side in ("p", "n")]
    stop = STATE_PERIODS * PERIOD
    lines += clock_sources(corner.vdd, stop)
    clock_codes = [(port, bit) for port, bit in ports.lane_codes(settings) if port.startswith("pi_c") or port == "cal"]
    lines += code_sources(clock_codes, corner.vdd)
    raw = folder / "clock_state.raw"
    lines += [".control", "set filetype=binary", f"tran 10p {stop:.4g}", f"write {raw}", ".endc", ".end"]
    run(folder, "clock_state", lines)
    data = spice.read_raw(raw)
    operating.check_rails(data, corner.vdd, "clock path start")
    operating.check_vcm(data["v(vcm)"], corner.vdd, "clock path start")
    if abs(data["time"][-1] - stop) > 1e-13:
        raise spice.SimulationError("the clock path run stopped early")
    snapshot = {name: float(wave[-1]) for name, wave in data.items()}
    return snapshot


def lane_start(corner, operating_point, snapshot):
    """.ic lines for every node of the lane deck, from its operating point, with the clock path and the
    track-and-hold taken from the clock path's state and every slicer latch decided.

    The lane then runs with uic. Its own operating point has the clock buffers' coupled inputs at
    their bias, all four phases high and every slicer balanced at its metastable point, from which
    the transient creeps out at tens of Newton iterations a point.
    """
    text = LANE_NETLIST.read_text()
    lane_nets = set(text.lower().split())
    keep = {node for node in CLOCK_NETS if node in lane_nets} | {"xpi", "xckbuf", "xth", "xctle"}
    values = {}
    for name, wave in operating_point.items():
        node = name[2:-1] if name.startswith("v(") else name
        if "#" not in node and node != "time" and not node.startswith("i("):
            values[node] = float(wave[0])
    carried = operating.initial_conditions(snapshot, "xlane.", keep)
    for line in carried:
        node, value = line[len(".ic v("):].split(")=")
        if node not in values:
            raise spice.SimulationError(f"the lane has no node {node} for the clock path's state")
        values[node] = float(value)
    vdd = corner.vdd

    # A latch clocked at t = 0 would sit at its metastable point with equal inputs.
    slicers = [(f"xsl{n}", f"xlane.sck{n}", f"dec{n}") for n in range(4)]
    error_clock = next((line.split()[3] for line in text.splitlines() if line.lower().startswith("xesl ")), None)
    if error_clock is None:
        raise spice.SimulationError("rx_lane has no error slicer Xesl")
    slicers.append(("xesl", f"xlane.{error_clock.lower()}", "edec"))
    for name, clock, out in slicers:
        if clock not in values:
            raise spice.SimulationError(f"the lane has no slicer clock {clock}")
        forced = {f"xlane.{out}_p": 0.0, f"xlane.{out}_n": vdd}
        if values[clock] > vdd / 2:
            forced.update({f"xlane.{name}.xp": vdd, f"xlane.{name}.xn": 0.0})
        for node, value in forced.items():
            if node not in values:
                raise spice.SimulationError(f"the lane has no node {node}")
            values[node] = value
    return ["", "* START"] + [f".ic v({node})={value:.6f}" for node, value in sorted(values.items())]


# LANE


def lane_deck(corner, settings, count, first, pads, start=None):
    """The lane deck from bit first of the pattern to bit count, in its own time from zero, on the pads
    of pad_sources. Its operating point alone when start is None, else a transient from start."""
    folder = corner.folder
    subckt = ports.subckt_ports(LANE_NETLIST.read_text(), "rx_lane")
    if tuple(port.lower() for port in subckt[:-2]) != ports.LANE_PORTS[:-2]:
        raise SystemExit("lane bench: the rx_lane ports are not those that the bench drives")
    lines = deck_start(corner, "receiver lane", lane=True) + list(pads)
    stop = sources.offset(delay=START_DELAY) + (count - first) * UI
    lines += clock_sources(corner.vdd, stop)
    lines += code_sources(ports.lane_codes(settings), corner.vdd)
    lines += ["", "* LANE", "Xlane " + " ".join(ports.LANE_PORTS) + " rx_lane"]
    if start is None:
        raw = folder / "lane_op.raw"
        # The plain Newton start at fast ran a body resistor's voltage term out of range before gmin
        # stepping, which converges alone, took over.
        lines += [".option noopiter", ".control", "set filetype=binary", "op", f"write {raw}", ".endc", ".end"]
        return lines, raw
    lines += list(start)
    probes = [f"word{k}" for k in range(20)] + [f"err{k}" for k in range(5)] + ["wclk", "pad_p", "pad_n"]
    probes += [f"xlane.{name}" for name in ("ctle_p", "ctle_n", "vcm", "xckbuf.vb", "ib_main")]
    for n in range(4):
        probes += [f"xlane.sum{n}_p", f"xlane.sum{n}_n", f"xlane.sck{n}", f"xlane.dec{n}_p", f"xlane.p{n}",
                   f"xlane.h{n}_p", f"xlane.h{n}_n",
                   f"xlane.xth.trk{n}"]
    saved = " ".join(f"v({name})" for name in probes) + " i(vdd)"
    raw = folder / "lane.raw"
    # A 1 mV node tolerance moved the slicer-edge eyes by 0.2 mV in a 40-bit trial and cut the iterations.
    lines += ["", ".option vntol=1e-3", f".save {saved}", ".control", "set filetype=binary",
              f"tran {LANE_STEP:.4g} {stop:.4g} uic",
              f"write {raw} {saved}", ".endc", ".end"]
    return lines, raw


def front_end_trace(corner, count):
    """The channel and the front end under the lane's own data with slice 0 held in track, so that no slice
    opens on the T/H input.

    In the lane each slice's opening kicks the CTLE output a gap after the slice before it sampled, and in
    a clock shifted later that kick would move with it. The eye against the sampling phase is therefore
    swept on this trace, and its pads drive the lane, which starts late in the pattern. Returns the run.
    """
    folder = corner.folder
    data, _, offset = lane_data(folder, count)
    lines = deck_start(corner, "front end in track under the lane's data") + data
    lines += front_end_fixture(corner, held=True)
    stop = offset + count * UI
    raw = folder / "front_end_trace.raw"
    saved = "v(ctle_p) v(ctle_n) v(pad_p) v(pad_n) v(vcm) v(vsrc_p) v(vsrc_n) v(vtx_p) v(vtx_n)"
    lines += ["", ".option vntol=1e-3", ".control", "set filetype=binary", f"tran {LANE_STEP:.4g} {stop:.6g}",
              f"write {raw} {saved}", ".endc", ".end"]
    run(folder, "front_end_trace", lines)
    data = spice.read_raw(raw)
    operating.check_rails(data, corner.vdd, "front-end trace")
    operating.check_vcm(data["v(vcm)"][0], corner.vdd, "front-end trace")
    if data["time"][-1] < stop - 1e-12:
        raise spice.SimulationError("the front-end trace stopped early")
    return data


def pad_sources(trace, first):
    """The trace's pad voltages from bit first on, as sources on the lane's pads in the lane's own time."""
    shift = first * UI
    start = int(np.searchsorted(trace["time"], shift, side="right")) - 1
    if first < 0 or start < 0:
        raise spice.SimulationError(f"the front-end trace does not reach bit {first}")
    times = np.concatenate(([0.0], trace["time"][start + 1:] - shift))
    lines = ["", "* PADS FROM THE FRONT-END TRACE"]
    for side in ("p", "n"):
        wave = trace[f"v(pad_{side})"]
        volts = np.concatenate(([np.interp(shift, trace["time"], wave)], wave[start + 1:]))
        lines += sources.pwl_lines(f"pad_{side}", f"pad_{side}", times, volts, behavioural=True)
    return lines


def first_lane_bit(settle, delay):
    """First bit of the lane's own run, at least CIRCUIT_SETTLE before the window's first sampling instant,
    on a multiple of four so that every slice takes the bits it takes from bit 0."""
    return max(0, int(np.floor((settle + (delay - CIRCUIT_SETTLE) / UI) / 4)) * 4)


def trailing_bits(delay):
    """Bits after the window that the compare reads: the rest of the word that holds the window's last bit,
    then its last decision, the word latency with its tolerance, and half a word to where it is read."""
    span = delay + 2.5 * UI + measure.WORD_LATENCY + measure.WORD_TOLERANCE + 0.5 * WORD_BITS * UI
    return WORD_BITS - 1 + int(np.ceil(span / UI)) + TRAIL_MARGIN_BITS


def check_lane(data, corner, offset, settle):
    """Rails over the whole record, and the centre tap and pad common mode at t = 0 and in the window."""
    operating.check_rails(data, corner.vdd, "lane")
    operating.check_vcm(data["v(xlane.vcm)"][0], corner.vdd, "lane at t = 0")
    operating.check_vcm(0.5 * (data["v(pad_p)"][0] + data["v(pad_n)"][0]), corner.vdd, "lane pads at t = 0")
    start = offset + settle * UI
    window = (data["time"] >= start) & (data["time"] <= start + BITS_CHECKED * UI)
    operating.check_vcm(np.mean(data["v(xlane.vcm)"][window]), corner.vdd, "lane window")


def summer_drift(data, offset, settle):
    """Worst drift of the four summers' output common mode over the compared window."""
    start = offset + settle * UI
    periods = int(BITS_CHECKED * UI // PERIOD)
    pairs = [(data[f"v(xlane.sum{n}_p)"], data[f"v(xlane.sum{n}_n)"]) for n in range(4)]
    return operating.common_mode_drift(data["time"], pairs, start, PERIOD, periods)


# BLOCK RECORD


def timed(label, work, *args):
    """work(*args), with the CPU seconds it took printed as a comment line."""
    before = cost.process_cpu_seconds()
    result = work(*args)
    print(f"# {label}: {cost.process_cpu_seconds() - before:.0f} CPU s", flush=True)
    return result


def block_record(corner):
    """The corner's block record for the model, from the lane's own block runs and the block benches."""
    transfer, tap_curves = timed("tap transfer", tap_transfer, corner)
    phase_codes, instants, p0_rises, th_gain = timed("sampling instants", sampling_phases, corner)
    victim_fit, fext_fit, settle = timed("channel fits", channel_fits, corner)
    t_pulse, (pulse, pulse_fext), hold_pulse, input_cm, (t_kick, kick, kick_peak) = timed(
        "front-end pulse", front_end_pulse, corner)
    th, slicers, thresholds, noise, reported, deck_cpu = timed("block decks", block_figures, corner)
    try:
        th["th_bandwidth"] = record.track_bandwidth(t_pulse, pulse, hold_pulse)
        clock_delay = record.clock_delays(p0_rises, instants)
        pi_phase = record.pi_table(phase_codes, instants[:, 0]) - clock_delay[0] - START_DELAY
        time, (channel_pulse, fext_pulse) = block_figures_axis(victim_fit, fext_fit)
        blocks = record.build(
            corner.name, time, channel_pulse, fext_pulse, record.on_record_axis(time, t_pulse, pulse),
            record.on_record_axis(time, t_pulse, pulse_fext), record.kick_terms(t_kick, kick),
            {"th_gain": th_gain, **th}, record.tap_entries(tap_curves), slicers, thresholds, noise, pi_phase,
            clock_delay)
    except record.RecordError as error:
        raise spice.SimulationError(str(error))
    extras = {"transfer": transfer, "tap_curves": tap_curves, "settle": settle, "input_cm": input_cm,
              "kick_peak": kick_peak, "t_pulse": t_pulse, "pulse": pulse, "deck_cpu": deck_cpu,
              "reported": reported}
    return blocks, extras


def block_figures_axis(victim_fit, fext_fit):
    """Victim and FEXT pulses at the pads on the record's axis, as long as the measured front-end pulse."""
    return model_blocks.from_fits(victim_fit, fext_fit, step=RECORD_STEP,
                                  span=sources.offset() + (STEP_HIGH - 2) * UI)


# TRAINING


def train(corner, path, offsets=(0, 100, -100)):
    """rx_logic on the plant of this record at each offset in ppm, in cocotb on Verilator."""
    from cocotb_tools.runner import get_runner

    if shutil.which("verilator") is None:
        raise SystemExit("lane bench: verilator is not on PATH")
    folder = corner.folder / "training"
    results = folder / "training.json"
    results.unlink(missing_ok=True)
    # The runner exports this interpreter's home, so Verilator's own Python helpers must be this one too.
    os.environ["PATH"] = str(Path(sys.executable).parent) + os.pathsep + os.environ.get("PATH", "")
    runner = get_runner("verilator")
    build = folder / "build"
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="rx_logic", build_dir=build,
                 timescale=("1ns", "1ps"), build_args=["-Wno-fatal"], log_file=folder / "build.log")
    runner.test(hdl_toplevel="rx_logic", test_module="training", build_dir=build, test_dir=ROOT / "lane",
                results_xml=str(folder / "results.xml"),
                extra_env={"TRAIN_RECORD": str(path), "TRAIN_RESULTS": str(results),
                           "TRAIN_OFFSETS": ",".join(str(ppm) for ppm in offsets)},
                log_file=folder / "test.log")
    if not results.exists():
        raise SystemExit(f"lane bench: training left no results, see {folder / 'test.log'}")
    trained = json.loads(results.read_text())
    if sorted(trained) != sorted(str(ppm) for ppm in offsets):
        raise SystemExit(f"lane bench: training ran at {sorted(trained)} ppm, not at {list(offsets)}")
    for ppm, entry in trained.items():
        print(f"# logic at {int(ppm):+d} ppm: status {entry['status']:X} after {entry['words']} words, codes "
              f"{entry['codes']}")
    return trained


# MODEL


def model_figures(blocks, trained, folder):
    """hmargin from the locked-phase histograms at +-100 ppm, and the statistical eye with and without the FIR."""
    figures, notes = {}, [f"# {stateye.assumptions()}"]
    measured = {}
    for ppm in ("100", "-100"):
        entry = trained[ppm]
        if entry["status"] != TRACK_STATUS:
            notes.append(f"# {int(ppm):+d} ppm: the logic ended in status {entry['status']:X}, not in track, so the "
                         "lane has no margin there")
            continue
        try:
            histogram = record.phase_histogram(entry["phases"])
        except record.RecordError as error:
            raise ModelError(str(error))
        margin, slicer, side, found = stateye.hmargin(blocks, entry["codes"], histogram, **EYE_OPTIONS)
        measured[ppm] = margin
        notes.append(f"# {int(ppm):+d} ppm: worst margin {margin:.3f} UI on slicer {slicer}, {side} side; "
                     f"{entry['errors']} checker errors in {entry['compared']} words of track")
    try:
        margins = record.locked_margins({ppm: trained[ppm]["status"] for ppm in ("100", "-100")}, measured,
                                        TRACK_STATUS)
        figures["hmargin_ui"], _ = record.worst_margin(margins)
    except record.RecordError as error:
        raise ModelError(str(error))
    figures["hmargin_plus_100ppm_ui"], figures["hmargin_minus_100ppm_ui"] = margins["100"], margins["-100"]
    entry = trained["0"]
    if entry["status"] != TRACK_STATUS:
        notes.append(f"# 0 ppm: the logic ended in status {entry['status']:X}, so no eye at the locked phase")
        return figures, notes
    notes += blocks.noise_report(entry["codes"]["tap_main"])
    codes = entry["codes"]
    phase = float(np.mean(entry["phases"]))
    flat = dict(codes, tap_pre=0, tap_post=0)
    options = {key: value for key, value in EYE_OPTIONS.items() if key != "step"}
    trained_eyes = [stateye.heights(blocks, codes, [phase], slicer, **options)[0] for slicer in range(4)]
    flat_eyes = [stateye.heights(blocks, flat, [phase], slicer, **options)[0] for slicer in range(4)]
    figures["model_eye_height_mv"] = min(trained_eyes) * 1e3
    figures["model_eye_height_fir_off_mv"] = min(flat_eyes) * 1e3
    figures["locked_phase_from_peak_ps"] = (phase - entry["peak"]) * 1e12

    # BATHTUB
    # Slice 0's phase from the held pulse's peak, with the locked phases and the instant that the phase
    # table and clock delay give at the trained code, which is where the lane samples.
    peak = entry["peak"]
    sweep = np.arange(-0.75 * UI, 0.75 * UI + 1e-13, BATHTUB_STEP)
    curves, worst = stateye.bathtub(blocks, codes, peak + sweep, **options)
    instant = blocks.pi_phase[codes["pi_code"]] + blocks.clock_delay[0]
    figures["predicted_instant_from_peak_ps"] = ((instant - peak + UI / 2) % UI - UI / 2) * 1e12
    marks = [f"# locked_{ppm}ppm_ps {(np.mean(trained[ppm]['phases']) - peak) * 1e12:.1f}" for ppm in trained
             if trained[ppm]["status"] == TRACK_STATUS]
    marks.append(f"# predicted_instant_ps {figures['predicted_instant_from_peak_ps']:.1f}")
    rows = [f"{x * 1e12:.1f} " + " ".join(f"{value:.4e}" for value in (*column, high))
            for x, column, high in zip(sweep, curves.T, worst)]
    (folder / "bathtub.txt").write_text("\n".join(
        [f"# {blocks.corner}: BER at the data threshold against slice 0's phase from the held pulse's peak, "
         f"0 ppm codes, {stateye.assumptions()}", *marks, "phase_ps slicer0 slicer1 slicer2 slicer3 worst", *rows])
        + "\n")
    return figures, notes


class ModelError(RuntimeError):
    pass


def main():
    cost.print_at_exit()
    model_only = "--model" in sys.argv[1:]
    name = "model bench" if model_only else "lane bench"
    corner = Corner()

    # BLOCKS
    try:
        record_cpu = cost.process_cpu_seconds()
        blocks, extras = block_record(corner)
        record_cpu = cost.process_cpu_seconds() - record_cpu
    except (spice.SimulationError, operating.OperatingPointError) as error:
        raise SystemExit(f"{name}: {error}")
    print(f"record_cpu_s = {record_cpu:.6g}", flush=True)
    record_path = corner.folder / "blocks.json"
    model_blocks.save(blocks, record_path)
    transfer, tap_curves, settle = extras["transfer"], extras["tap_curves"], extras["settle"]
    for line in blocks.noise_report():
        print(line)
    # The noise rows read these from the model bench, so they are printed before training can fail.
    if model_only:
        for key, value in extras["reported"].items():
            print(f"{key} = {value:.6g}", flush=True)

    # TRAINING AND MODEL
    # The lane needs the codes at 0 ppm alone, and the model's figures only the model bench.
    offsets = (0, 100, -100) if model_only else (0,)
    trained = timed("training", train, corner, record_path, offsets)
    if model_only:
        try:
            model, notes = timed("model figures", model_figures, blocks, trained, corner.folder)
        except ModelError as error:
            raise SystemExit(f"{name}: {error}")
        for line in notes:
            print(line)
        model.update({"plant_checker_errors": sum(entry.get("errors", 0) for entry in trained.values()
                                                  if entry["status"] == TRACK_STATUS),
                      "th_bandwidth_ghz": blocks.th_bandwidth * 1e-9, "kick_gain": blocks.kick_gain,
                      "block_deck_cpu_s": extras["deck_cpu"],
                      "bench_cpu_s": cost.process_cpu_seconds()})
        for key, value in model.items():
            print(f"{key} = {value:.6g}")
        return
    if trained["0"]["status"] != TRACK_STATUS:
        raise SystemExit(f"{name}: the logic ended in status {trained['0']['status']:X} at 0 ppm, not in track")
    codes_trained = trained["0"]["codes"]
    settings = ports.settings_from_codes(codes_trained)
    held, outputs = tap_curves["main"][1], tap_curves["main"][2][list(TAP_CODES).index(MAIN_CODE)]
    main_compression = ports.compression(held, outputs, float(transfer["main"][1][-1]), 0.3)
    # Bits are labelled by their due time at the held pulse's peak, which the model's locked phase straddles.
    delay = float(blocks.time[int(np.argmax(blocks.held_pulses[0]))]) - sources.offset()
    print(f"# lane codes {settings}")

    # LANE
    count = settle + BITS_CHECKED + trailing_bits(delay)
    first = first_lane_bit(settle, delay)
    sent, offset = sources.prbs7(count), sources.offset(delay=START_DELAY)
    try:
        trace_cpu = cost.process_cpu_seconds()
        front_end = front_end_trace(corner, count)
        trace_cpu = cost.process_cpu_seconds() - trace_cpu
        trace_time, trace = front_end["time"], front_end["v(ctle_p)"] - front_end["v(ctle_n)"]
        pads = pad_sources(front_end, first)
        state = clock_state(corner, settings)
        lines, operating_raw = lane_deck(corner, settings, count, first, pads)
        lane_cpu = run(corner.folder, "lane_op", lines)
        operating_point = spice.read_raw(operating_raw)
        operating.check_rails(operating_point, corner.vdd, "lane operating point")
        operating.check_vcm(operating_point["v(xlane.vcm)"], corner.vdd, "lane operating point")
        start = lane_start(corner, operating_point, state)
        lines, raw = lane_deck(corner, settings, count, first, pads, start)
        lane_cpu += run(corner.folder, "lane", lines)
        data = spice.read_raw(raw)
        # The lane's own time starts at bit first of the pattern.
        data["time"] = data["time"] + first * UI
        check_lane(data, corner, offset, settle)
        drift, drift_summer = summer_drift(data, offset, settle)
    except (spice.SimulationError, operating.OperatingPointError) as error:
        raise SystemExit(f"lane bench: {error}")
    print(f"# front-end trace: {trace_cpu:.0f} CPU s", flush=True)
    t = data["time"]
    vdd = corner.vdd

    # BIT COMPARE
    level = vdd / 2
    track = [data[f"v(xlane.xth.trk{n})"] for n in range(4)]
    clocks = [data[f"v(xlane.sck{n})"] for n in range(4)]
    try:
        rows, starts = measure.timed_words(t, [data[f"v(word{k})"] for k in range(20)], data["v(wclk)"],
                                           clocks[3], track[3], level, offset, delay, UI)
        errors, checked = measure.compare_words(rows, starts, sent, settle, BITS_CHECKED)

        # EYE HEIGHT
        per_slicer = [measure.slicer_samples(t, data[f"v(xlane.sum{n}_p)"] - data[f"v(xlane.sum{n}_n)"],
                                             clocks[n], track[n], level, offset, delay, UI) for n in range(4)]
        eye, worst, heights = measure.lane_eye(per_slicer, sent, settle, BITS_CHECKED)
        if BITS_CHECKED >= 2 * PRBS_PERIOD:
            first_eye, _, _ = measure.lane_eye(per_slicer, sent, settle, PRBS_PERIOD)
            last_eye, _, _ = measure.lane_eye(per_slicer, sent, settle + BITS_CHECKED - PRBS_PERIOD, PRBS_PERIOD)

        # ENERGY
        window_start, window_stop = measure.window_times(offset, settle, BITS_CHECKED, UI)
        (corner.folder / "lane_window.txt").write_text(
            f"{window_start:.6g} {window_stop:.6g} {vdd} {offset:.6g} {delay:.6g} {settle} {BITS_CHECKED} {first * UI:.6g}\n")
        supply = -data["i(vdd)"] if "i(vdd)" in data else -data["vdd#branch"]
        energy = measure.energy_pj_per_bit(t, supply, vdd, window_start, window_stop, BITS_CHECKED)

        # SAMPLING INSTANTS AGAINST THE MODEL'S
        # The model's frame has no start delay, so its instants move forward by it.
        slices = [measure.sampling_instants(t, track[n], level, offset, delay, UI) for n in range(4)]
        instants = np.concatenate([falls for falls, _ in slices])
        labels = np.concatenate([labels for _, labels in slices])
        inside = (labels >= settle) & (labels < settle + BITS_CHECKED)
        sampled = measure.mean_delay(instants[inside], labels[inside], offset, UI)
        predicted = replay.instants_for(blocks, settings["pi"], count)
        windowed = [falls[(found >= settle) & (found < settle + BITS_CHECKED)] for falls, found in slices]
        instant_errors, instant_worst = measure.instant_errors(windowed, [p + START_DELAY for p in predicted], PERIOD)
        instant_shift = float(np.mean(instant_errors))

        # EYE ON THE HELD SAMPLES
        # Each held sample is read on its follower when the summer reads it as main, two UI after
        # sampling, and mapped onto the T/H input in track by the aperture fit, so that the eye can be
        # swept against the instant through the taps' measured transfer.
        held_samples = np.concatenate([np.interp(falls + 2 * UI, t, data[f"v(xlane.h{n}_p)"] - data[f"v(xlane.h{n}_n)"])
                               for n, (falls, _) in enumerate(slices)])
        groups = np.concatenate([np.full(falls.size, n) for n, (falls, _) in enumerate(slices)])
        aperture = measure.aperture_fit(trace_time, trace, instants[inside], held_samples[inside])

        def summer(pre, main, post):
            return blocks.summer(codes_trained, pre, main, post)

        shifts = np.arange(-UI, UI + 1e-13, EYE_SHIFT_STEP)
        lane_heights = measure.held_eye(trace_time, trace, instants, labels, aperture, summer, sent, settle,
                                        BITS_CHECKED, shifts, groups)
        lane_edges = measure.open_range(shifts, lane_heights)
        held_height = float(np.interp(0.0, shifts, lane_heights))

        # MODEL EYE AT ITS OWN INSTANTS
        # No noise or jitter, the lane's codes and bits, every instant shifted together.
        victim_bits, aggressor_bits = sources.prbs7(count), sources.prbs15(count)
        model_heights = []
        for shift in shifts:
            shifted = replay.summer_outputs(blocks, codes_trained, victim_bits, aggressor_bits, predicted, first=settle,
                                            count=BITS_CHECKED, labels=True, shift=float(shift))
            model_heights.append(measure.lane_eye(shifted, sent, settle, BITS_CHECKED)[0])
        model_edges = np.array(measure.open_range(shifts, model_heights)) + instant_shift
        left_error, right_error, edge_error = measure.edge_errors(model_edges, lane_edges)

        # MODEL REPLAY OF THE WINDOW
        # At the instants where the lane's slices really sampled.
        falls = [np.asarray(falls) - START_DELAY for falls, _ in slices]
        replayed = replay.summer_outputs(blocks, codes_trained, victim_bits, aggressor_bits, falls, first=settle,
                                         count=BITS_CHECKED, labels=True)
        model_eye, _, model_slicer_heights = measure.lane_eye(replayed, sent, settle, BITS_CHECKED)
        agreement = replay.agreement_pct(model_eye, eye)
    except (measure.MeasurementError, replay.ReplayError) as error:
        raise SystemExit(f"lane bench: {error}")
    (corner.folder / "lane_eye_sweep.txt").write_text(
        "shift_ps lane_mv model_mv\n" + "".join(f"{shift * 1e12:.1f} {lane * 1e3:.3f} {model * 1e3:.3f}\n"
                                                for shift, lane, model in zip(shifts, lane_heights, model_heights)))

    # OPERATING POINT
    window = (t >= window_start) & (t <= window_stop)
    pad_cm = 0.5 * (data["v(pad_p)"] + data["v(pad_n)"])
    trace_window = (trace_time >= window_start) & (trace_time <= window_stop)
    bench_current = (front_end["v(vsrc_p)"] - front_end["v(vtx_p)"] + front_end["v(vsrc_n)"]
                     - front_end["v(vtx_n)"]) / 50

    total_cpu = cost.process_cpu_seconds()
    figures = {
        "bit_errors": errors,
        "bits_checked": checked,
        "eye_height_mv": eye * 1e3,
        "eye_height_worst_slicer": worst,
        **{f"eye_height_slicer{n}_mv": height * 1e3 for n, height in enumerate(heights)},
        "eye_width_ui": (lane_edges[1] - lane_edges[0]) / UI,
        "eye_left_ps": lane_edges[0] * 1e12,
        "eye_right_ps": lane_edges[1] * 1e12,
        "sampling_offset_ps": -0.5 * (lane_edges[0] + lane_edges[1]) * 1e12,
        "eye_centre_offset_ps": abs(0.5 * (lane_edges[0] + lane_edges[1])) * 1e12,
        "held_eye_height_mv": held_height * 1e3,
        "aperture_delay_ps": aperture[1] * 1e12,
        "aperture_gain": aperture[0],
        "aperture_residual_mv": aperture[3] * 1e3,
        "instant_measured_ps": (sampled - delay) * 1e12,
        "instant_predicted_ps": (sampled - delay + instant_shift) * 1e12,
        **{f"instant_error_slice{n}_ps": error * 1e12 for n, error in enumerate(instant_errors)},
        "model_instant_error_ps": abs(instant_errors[instant_worst]) * 1e12,
        "model_eye_left_ps": model_edges[0] * 1e12,
        "model_eye_right_ps": model_edges[1] * 1e12,
        "model_eye_left_error_ui": left_error / UI,
        "model_eye_right_error_ui": right_error / UI,
        "model_eye_edge_error_ui": edge_error / UI,
        "sampling_delay_ps": sampled * 1e12,
        "label_delay_ps": delay * 1e12,
        "energy_pj_per_bit": energy,
        "eye_height_model_mv": model_eye * 1e3,
        **{f"eye_height_model_slicer{n}_mv": height * 1e3 for n, height in enumerate(model_slicer_heights)},
        "eye_height_model_error_pct": agreement,
        "pi_code": settings["pi"],
        "tap_pre_code": settings["pre"] * (-1) ** settings["sp"],
        "tap_main_code": settings["main"] * (-1) ** settings["sm"],
        "tap_post_code": settings["post"] * (-1) ** settings["so"],
        "thr_code": settings["thr"] * (-1) ** settings["thr_sign"],
        "ctle_input_cm_v": float(np.mean(pad_cm[window])),
        "step_input_cm_v": extras["input_cm"],
        "vcm_v": float(np.mean(data["v(xlane.vcm)"][window])),
        "vcm_operating_point_v": float(data["v(xlane.vcm)"][0]),
        "ckbuf_bias_operating_point_v": float(data["v(xlane.xckbuf.vb)"][0]),
        "summer_cm_drift_mv": abs(drift) * 1e3,
        "summer_cm_drift_worst_summer": drift_summer,
        "main_compression_pct": main_compression * 100,
        "front_end_kick_mv": extras["kick_peak"] * 1e3,
        "bench_dc_current_ua": float(np.mean(bench_current[trace_window])) * 1e6,
        "settling_bits": settle,
        "pattern_bits": count,
        "lane_first_bit": first,
        "bits_simulated": count - first,
        "lane_cpu_s": lane_cpu,
        "lane_cpu_s_per_bit": lane_cpu / (count - first),
        "front_end_trace_cpu_s": trace_cpu,
        "bench_cpu_s": total_cpu,
    }
    if BITS_CHECKED >= 2 * PRBS_PERIOD:
        figures["eye_height_first_period_mv"] = first_eye * 1e3
        figures["eye_height_last_period_mv"] = last_eye * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
