#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lane import measure, spice  # noqa: E402
from model import channel, codes, sources  # noqa: E402

UI = 800e-12
PERIOD = 4 * UI
BITS_CHECKED = 127
LATENCY_BITS = 60
TAIL_LIMIT = 1e-3
TAP_CODES = (0, 8, 16, 32, 48, 64, 80, 96, 112, 127)
PHASE_CODES = tuple(range(0, 128, 16))
PHASE_HOLD = 3
TAP_INPUT = 0.1
MAIN_CODE = 127
LANE_STEP = 25e-12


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


# DECK PIECES


def deck_start(corner, title, lane=False):
    lines = [f"{title} at {corner.name}", f".include {corner.header}", f".include {corner.netlist}",
             f".include {ROOT / 'channel' / 'channel.sp'}"]
    supply = "vdd"
    if lane:
        lines.append(f".include {ROOT / 'blocks' / 'rx_lane.sp'}")
        # A top-level net named vdd reached the lane's leaves as the literal node {vdd}.
        supply = "vdd_lane"
    lines += [".option klu gminsteps=0", "", "* SUPPLIES", f"Vdd {supply} 0 {{vdd}}", "Vbench bench 0 {vdd}",
              "", "* REFERENCE", "Iref bench iref 20u", "Rref bench iref 1meg"]
    return lines


def clock_sources(vdd):
    low, high = vdd - 0.6, vdd - 0.2
    rise = 40e-12 / 0.6
    width = PERIOD / 2 - rise
    lines = ["", "* QUADRATURE CLOCKS"]
    for name, lag in (("ci", 0.0), ("cq", UI)):
        start = PERIOD + lag - rise / 2
        for side, (first, second) in (("p", (low, high)), ("n", (high, low))):
            lines.append(f"V{name}_{side} {name}_{side}_src 0 pulse({first:.4f} {second:.4f} {start:.4g} "
                         f"{rise:.4g} {rise:.4g} {width:.4g} {PERIOD:.4g})")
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


def bits_of(value, count):
    return [(value >> k) & 1 for k in range(count)]


def data_pair(folder, stem, bits, common_mode=0.0):
    path = folder / f"{stem}.sp"
    offset = sources.write_pair(path, stem, bits, common_mode)
    return path, offset


def run(folder, name, lines):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return spice.run(deck)


# TAP TRANSFER


def tap_transfer(corner):
    """Summer gain of each tap against its DAC code, from operating points."""
    folder = corner.folder
    lines = deck_start(corner, "summer tap transfer")
    lines += ["", "* BLOCKS", "Xbias iref ib_ctle ib_th ib_pre ib_main ib_post ib_pi vdd 0 bias",
              "Rload_ctle ib_ctle 0 30k", "Rload_th ib_th 0 30k", "Rload_pi ib_pi 0 30k"]
    for tap in ("pre", "main", "post"):
        lines.append(f"Xdac_{tap} " + " ".join(f"{tap}_b{k}" for k in range(7)) + f" ib_{tap} "
                     + " ".join(f"io_{tap}{k}" for k in range(4)) + " "
                     + " ".join(f"ic_{tap}{k}" for k in range(4)) + " vdd 0 tapdac")
    lines.append("Xsum pre_p pre_n main_p main_n post_p post_n io_pre0 io_main0 io_post0 "
                 "ic_pre0 ic_main0 ic_post0 sp sm so out_p out_n vdd 0 summer")
    for k in (1, 2, 3):
        for tap in ("pre", "main", "post"):
            lines += [f"Rdump_io_{tap}{k} io_{tap}{k} vdd 1k", f"Rdump_ic_{tap}{k} ic_{tap}{k} vdd 1k"]
    lines += ["", "* HELD SAMPLES"]
    for tap in ("pre", "main", "post"):
        for side in ("p", "n"):
            lines += [f"V{tap}_{side} {tap}_{side}_src 0 1.1", f"R{tap}_{side} {tap}_{side}_src {tap}_{side} 100"]
    codes_and_signs = [(f"{tap}_b{k}", 0) for tap in ("pre", "main", "post") for k in range(7)]
    codes_and_signs += [("sp", 0), ("sm", 0), ("so", 0)]
    lines += code_sources(codes_and_signs, corner.vdd)
    table = folder / "taps.txt"
    control = [".control", f"echo tap code polarity out > {table}"]
    for tap in ("pre", "main", "post"):
        for code in TAP_CODES:
            for k, bit in enumerate(bits_of(code, 7)):
                control.append(f"alter vcode_{tap}_b{k} dc = {corner.vdd * bit:.4f}")
            for polarity in (1, -1):
                half = polarity * TAP_INPUT / 4
                control += [f"alter v{tap}_p dc = {1.1 + half:.4f}", f"alter v{tap}_n dc = {1.1 - half:.4f}", "op",
                            f"echo {tap} {code} {polarity} $&v(out_p) $&v(out_n) >> {table}"]
            for k in range(7):
                control.append(f"alter vcode_{tap}_b{k} dc = 0")
        control += [f"alter v{tap}_p dc = 1.1", f"alter v{tap}_n dc = 1.1"]
    control += [".endc", ".end"]
    run(folder, "taps", lines + control)
    rows = {}
    for line in table.read_text().splitlines()[1:]:
        tap, code, polarity, out_p, out_n = line.split()
        rows[(tap, int(code), int(polarity))] = float(out_p) - float(out_n)
    transfer = {}
    for tap in ("pre", "main", "post"):
        try:
            gains = [(rows[(tap, c, 1)] - rows[(tap, c, -1)]) / TAP_INPUT for c in TAP_CODES]
        except KeyError as missing:
            raise spice.SimulationError(f"tap transfer lacks {missing}")
        transfer[tap] = (np.array(TAP_CODES), np.array(gains))
    return transfer


# SAMPLING INSTANTS AND TRACK-AND-HOLD GAIN


def sampling_phases(corner):
    """Slice 0's sampling instant against the interpolator code, and the track-and-hold gain."""
    folder = corner.folder
    lines = deck_start(corner, "sampling instants")
    lines += ["", "* BLOCKS", "Xbias iref ib_ctle ib_th ib_pre ib_main ib_post ib_pi vdd 0 bias",
              "Rload_ctle ib_ctle 0 30k", "Rload_pre ib_pre 0 30k", "Rload_main ib_main 0 30k",
              "Rload_post ib_post 0 30k",
              "Xpi ci_p ci_n cq_p cq_n " + " ".join(f"pi_c{k}" for k in range(7)) + " ib_pi oi_p oi_n oq_p oq_n vdd 0 pi",
              "Xck oi_p oi_n oq_p oq_n p0 p1 p2 p3 sck0 sck1 sck2 sck3 vdd 0 ckbuf",
              "Xth in_p in_n p0 p1 p2 p3 h0_p h0_n h1_p h1_n h2_p h2_n h3_p h3_n ib_th vdd 0 th_quad",
              "Cload_sck0 sck0 0 40f", "Cload_sck1 sck1 0 20f", "Cload_sck2 sck2 0 20f", "Cload_sck3 sck3 0 20f",
              "Vin_p in_p_src 0 0.475", "Rin_p in_p_src in_p 400", "Vin_n in_n_src 0 0.425", "Rin_n in_n_src in_n 400"]
    lines += clock_sources(corner.vdd)
    lines += stepped_codes(PHASE_CODES, PHASE_HOLD * PERIOD, 2 * PERIOD, corner.vdd)
    table = folder / "phases.txt"
    # One spare period, so that the last code's held value lies inside the run.
    stop = 3 * PERIOD + len(PHASE_CODES) * PHASE_HOLD * PERIOD
    control = [".control", f"tran 10p {stop:.4g}", f"echo code instant held > {table}"]
    for index, code in enumerate(PHASE_CODES):
        last = 2 * PERIOD + ((index + 1) * PHASE_HOLD - 1) * PERIOD
        control += [f"meas tran instant when v(xth.trk0)={corner.vdd / 2:.4f} fall=1 from={last:.4g}",
                    "let later = instant + 1n",
                    "let held = v(h0_p) - v(h0_n)",
                    "meas tran hold_value find held at=$&later",
                    f"echo {code} $&instant $&hold_value >> {table}",
                    "let instant = 0", "let hold_value = 0"]
    control += [".endc", ".end"]
    run(folder, "phases", lines + control)
    rows = [line.split() for line in table.read_text().splitlines()[1:]]
    if len(rows) != len(PHASE_CODES):
        raise spice.SimulationError("sampling instants are incomplete")
    instants = np.array([float(row[1]) for row in rows])
    held = np.array([float(row[2]) for row in rows])
    if np.any(instants <= 0) or np.any(held == 0):
        raise spice.SimulationError("a sampling-instant measure failed")
    return np.array(PHASE_CODES), instants % PERIOD, float(np.median(held / 0.05))


def stepped_codes(values, hold, start, vdd):
    """Gray-coded interpolator code stepping through values, one every hold seconds."""
    lines = ["", "* INTERPOLATOR CODE"]
    for k in range(7):
        points = [(0.0, (codes.gray(values[0]) >> k) & 1)]
        for index, value in enumerate(values[1:], start=1):
            bit = (codes.gray(value) >> k) & 1
            if bit != points[-1][1]:
                edge = start + index * hold - PERIOD / 2
                points += [(edge, points[-1][1]), (edge + 100e-12, bit)]
        pwl = " ".join(f"{t:.4g} {vdd * b:.4f}" for t, b in points)
        lines += [f"Vcode_pi_c{k} code_pi_c{k} 0 pwl({pwl})", f"Rcode_pi_c{k} code_pi_c{k} pi_c{k} 1k"]
    return lines


# FRONT-END PULSE


def phase_sources(vdd):
    """CMOS sampling phases for block benches, 50 ps edges through 100 ohm."""
    lines = ["", "* SAMPLING PHASES"]
    for k in range(4):
        start = PERIOD + k * UI - 25e-12
        lines.append(f"Vp{k} p{k}_src 0 pulse(0 {vdd:.4f} {start:.4g} 50p 50p {PERIOD / 2 - 50e-12:.4g} {PERIOD:.4g})")
        lines.append(f"Rp{k} p{k}_src p{k} 100")
    return lines


def front_end_pulse(corner):
    """Pulse at the CTLE output from a step through the channel, loaded by the track-and-hold."""
    folder = corner.folder
    quiet, high = 40, 100
    bits = [0] * quiet + [1] * high
    victim, offset = data_pair(folder, "step_source", bits)
    lines = deck_start(corner, "front-end step")
    lines += [f".include {victim}", "", "* DATA", "Xsrc src_p src_n step_source",
              "Rsrc_p src_p vtx_p 50", "Rsrc_n src_n vtx_n 50",
              "Ragg_p atx_p 0 50", "Ragg_n atx_n 0 50",
              "Xmodule vtx_p vtx_n pad_p pad_n atx_p atx_n vdd 0 channel_module",
              "", "* BLOCKS", "Xbias iref ib_ctle ib_th ib_pre ib_main ib_post ib_pi vdd 0 bias",
              "Rload_pre ib_pre 0 30k", "Rload_main ib_main 0 30k", "Rload_post ib_post 0 30k",
              "Xterm pad_p pad_n vcm vdd 0 rx_term",
              "Xctle pad_p pad_n cal ctle_p ctle_n ib_ctle vdd 0 ctle",
              "Rload_pi ib_pi 0 30k",
              "Xth ctle_p ctle_n p0 p1 p2 p3 h0_p h0_n h1_p h1_n h2_p h2_n h3_p h3_n ib_th vdd 0 th_quad"]
    lines += phase_sources(corner.vdd)
    lines += code_sources([("cal", 0)], corner.vdd)
    raw = folder / "step.raw"
    stop = offset + len(bits) * UI
    lines += [".control", "set filetype=binary", f"tran 10p {stop:.4g}",
              f"write {raw} v(ctle_p) v(ctle_n) v(pad_p) v(pad_n)", ".endc", ".end"]
    run(folder, "step", lines)
    data = spice.read_raw(raw)
    t = data["time"]
    ctle = data["v(ctle_p)"] - data["v(ctle_n)"]
    edge = offset + quiet * UI
    grid = np.arange(0, (high - 2) * UI, 5e-12)
    step_response = np.interp(edge + grid, t, ctle)
    delayed = np.interp(edge + grid - UI, t, ctle)
    pulse = 0.5 * (step_response - delayed)
    common_mode = float(np.mean(0.5 * (data["v(pad_p)"] + data["v(pad_n)"])[t > edge]))
    return grid, pulse, common_mode


# CHANNEL SETTLING


def settling_bits(corner):
    """Bits after which the fitted channel pulse's tail sums to under 1 mV."""
    touchstone = channel.sparameters(corner.folder / "channel", corner.header, corner.netlist)
    network = channel.load(touchstone)
    fitted = channel.fit(network.f, channel.sdd21(network))
    t, pulse = channel.pulse_response(fitted, ui=UI, amplitude=sources.SWING / 4, span=400e-9)
    peak = t[int(np.argmax(pulse))]
    k, samples = codes.cursors(t, pulse, peak, UI, before=0, after=int((t[-1] - peak) / UI) - 1)
    return codes.settling_bits(samples[1:], TAIL_LIMIT) + 1


# LANE


LANE_PORTS = ("pad_p pad_n iref ci_p ci_n cq_p cq_n "
              + " ".join(f"pi_c{k}" for k in range(7)) + " "
              + " ".join(f"{tap}_b{k}" for tap in ("pre", "main", "post") for k in range(7))
              + " sp sm so "
              + " ".join(f"trim{n}_{k}" for n in ("0", "1", "2", "3", "e") for k in range(6)) + " "
              + " ".join(f"thr{k}" for k in range(6)) + " thr_sign cal "
              + " ".join(f"word{k}" for k in range(20)) + " "
              + " ".join(f"err{k}" for k in range(5)) + " wclk vdd_lane 0")


def lane_codes(settings):
    values = [("cal", 0), ("thr_sign", 0)]
    values += [(f"pi_c{k}", b) for k, b in enumerate(bits_of(codes.gray(settings["pi"]), 7))]
    for tap in ("pre", "main", "post"):
        values += [(f"{tap}_b{k}", b) for k, b in enumerate(bits_of(settings[tap], 7))]
    values += [("sp", settings["sp"]), ("sm", settings["sm"]), ("so", settings["so"])]
    for n in ("0", "1", "2", "3", "e"):
        values += [(f"trim{n}_{k}", b) for k, b in enumerate(bits_of(32, 6))]
    values += [(f"thr{k}", b) for k, b in enumerate(bits_of(settings["thr"], 6))]
    return values


def lane_deck(corner, settings, count):
    folder = corner.folder
    sent = sources.prbs7(count)
    victim, offset = data_pair(folder, "victim_source", sent)
    aggressor, _ = data_pair(folder, "aggressor_source", sources.prbs15(count))
    lines = deck_start(corner, "receiver lane", lane=True)
    lines += [f".include {victim}", f".include {aggressor}", "", "* DATA",
              "Xvictim vsrc_p vsrc_n victim_source", "Rvictim_p vsrc_p vtx_p 50", "Rvictim_n vsrc_n vtx_n 50",
              "Xaggressor asrc_p asrc_n aggressor_source", "Raggressor_p asrc_p atx_p 50",
              "Raggressor_n asrc_n atx_n 50",
              "Xmodule vtx_p vtx_n pad_p pad_n atx_p atx_n vdd_lane 0 channel_module"]
    lines += clock_sources(corner.vdd)
    lines += code_sources(lane_codes(settings), corner.vdd)
    lines += ["", "* LANE", "Xlane " + LANE_PORTS + " rx_lane"]
    probes = [f"word{k}" for k in range(20)] + [f"err{k}" for k in range(5)] + ["wclk", "pad_p", "pad_n",
                                                                              "vsrc_p", "vsrc_n", "vtx_p", "vtx_n"]
    probes += [f"xlane.{name}" for name in ("ctle_p", "ctle_n", "vcm")]
    for n in range(4):
        probes += [f"xlane.sum{n}_p", f"xlane.sum{n}_n", f"xlane.sck{n}", f"xlane.dec{n}_p"]
    saved = " ".join(f"v({name})" for name in probes) + " i(vdd)"
    raw = folder / "lane.raw"
    stop = offset + count * UI
    lines += ["", f".save {saved}", ".control", "set filetype=binary", f"tran {LANE_STEP:.4g} {stop:.4g}",
              f"write {raw} {saved}", ".endc", ".end"]
    return lines, sent, offset, raw


def slicer_samples(t, data, n, vdd, sent, first, count):
    """Summer n's output at its slicer's clock edges, labelled with the bits sent."""
    edges = measure.rising_edges(t, data[f"v(xlane.sck{n})"], vdd / 2)
    summer = data[f"v(xlane.sum{n}_p)"] - data[f"v(xlane.sum{n}_n)"]
    values = np.interp(edges, t, summer)
    decided = np.interp(np.append(0.5 * (edges[:-1] + edges[1:]), edges[-1] + UI), t,
                        data[f"v(xlane.dec{n}_p)"]) > vdd / 2
    best = None
    for residue in range(4):
        stream = sent[residue::4]
        lo = (first - residue + 3) // 4
        hi = (first + count - residue) // 4
        if hi - lo < 8:
            continue
        errors, _, lag = measure.align(decided.astype(int), stream, first=lo, count=hi - lo)
        if best is None or errors < best[0]:
            best = (errors, residue, lag, lo, hi)
    _, residue, lag, lo, hi = best
    index = np.arange(len(edges)) + lag
    keep = (index >= lo) & (index < hi)
    return values[keep], sent[residue::4][index[keep]]


def main():
    corner = Corner()
    if corner.name != "tt":
        raise SystemExit(f"lane bench: not run at {corner.name}; the transistor lane runs at tt only "
                         "until the slow and fast corners are closed")

    # BLOCKS
    transfer = tap_transfer(corner)
    phase_codes, instants, th_gain = sampling_phases(corner)
    settle = settling_bits(corner)
    t_pulse, pulse, input_cm = front_end_pulse(corner)

    # CODES
    main_gain = float(np.interp(MAIN_CODE, *transfer["main"]))
    limits = (float(transfer["pre"][1][-1]), float(transfer["post"][1][-1]))
    delays = np.arange(0, t_pulse[-1] - 70 * UI, 5e-12)
    delay, pre, post, model_eye = codes.best_phase(t_pulse, th_gain * pulse, UI, main_gain, limits, delays)
    pre_code, pre_sign = codes.code_for_gain(pre, *transfer["pre"])
    post_code, post_sign = codes.code_for_gain(post, *transfer["post"])
    offset = sources.offset()
    pi_code, pi_error = codes.pi_code_for_delay(phase_codes, instants, offset + delay, PERIOD)
    settings = {"pi": pi_code, "pre": pre_code, "main": MAIN_CODE, "post": post_code,
                "sp": pre_sign, "sm": 0, "so": post_sign, "thr": 0}
    print(f"# codes {settings}, model eye {model_eye * 1e3:.1f} mV, delay {delay * 1e12:.0f} ps")

    # LANE
    count = settle + BITS_CHECKED + LATENCY_BITS
    lines, sent, offset, raw = lane_deck(corner, settings, count)
    lane_cpu = run(corner.folder, "lane", lines)
    data = spice.read_raw(raw)
    t = data["time"]
    vdd = corner.vdd

    # BIT COMPARE
    _, rows = measure.words(t, [data[f"v(word{k})"] for k in range(20)], data["v(wclk)"], vdd / 2)
    errors, checked, lag = measure.align(rows.reshape(-1), sent, first=settle, count=BITS_CHECKED)

    # EYE HEIGHT
    per_slicer = [slicer_samples(t, data, n, vdd, sent, settle, BITS_CHECKED) for n in range(4)]
    eye, worst = measure.worst_eye(per_slicer)

    # ENERGY
    window_start = offset + settle * UI
    window_stop = window_start + BITS_CHECKED * UI
    (corner.folder / "lane_window.txt").write_text(f"{window_start:.6g} {window_stop:.6g} {vdd}\n")
    supply = -data["i(vdd)"] if "i(vdd)" in data else -data["vdd#branch"]
    energy = measure.energy_pj_per_bit(t, supply, vdd, window_start, window_stop, BITS_CHECKED)

    # EYE CENTRE AGAINST THE MODEL
    ctle = data["v(xlane.ctle_p)"] - data["v(xlane.ctle_n)"]
    weights = ((-1) ** pre_sign * float(np.interp(pre_code, *transfer["pre"])), main_gain,
               (-1) ** post_sign * float(np.interp(post_code, *transfer["post"])))
    around = offset + delay + np.arange(-UI, UI, 5e-12)
    try:
        centre, _ = measure.eye_centre(t - settle * UI, ctle, UI, sent[settle:settle + BITS_CHECKED], weights,
                                       around)
    except measure.MeasurementError as error:
        print(f"lane bench: no eye centre at the track-and-hold input: {error}", file=sys.stderr)
        centre = None

    # OPERATING POINT
    window = (t >= window_start) & (t <= window_stop)
    pad_cm = 0.5 * (data["v(pad_p)"] + data["v(pad_n)"])
    bench_current = (data["v(vsrc_p)"] - data["v(vtx_p)"] + data["v(vsrc_n)"] - data["v(vtx_n)"]) / 50

    spent = os.times()
    total_cpu = spent.user + spent.system + spent.children_user + spent.children_system
    figures = {
        "bit_errors": errors,
        "bits_checked": checked,
        "eye_height_mv": eye * 1e3,
        "eye_height_worst_slicer": worst,
        "energy_pj_per_bit": energy,
        "pi_code": pi_code,
        "pi_phase_error_ps": abs(pi_error) * 1e12,
        "tap_pre_code": pre_code * (-1) ** pre_sign,
        "tap_main_code": MAIN_CODE,
        "tap_post_code": post_code * (-1) ** post_sign,
        "model_eye_height_mv": model_eye * 1e3,
        "ctle_input_cm_v": float(np.mean(pad_cm[window])),
        "step_input_cm_v": input_cm,
        "vcm_v": float(np.mean(data["v(xlane.vcm)"][window])),
        "bench_dc_current_ua": float(np.mean(bench_current[window])) * 1e6,
        "settling_bits": settle,
        "bits_simulated": count,
        "lane_cpu_s_per_bit": lane_cpu / count,
        "bench_cpu_s": total_cpu,
    }
    if centre is not None:
        figures["eye_centre_offset_ps"] = abs(centre - (offset + delay)) * 1e12
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
