import numpy as np
import pytest

from lane import ports, record
from model import blocks, sources
from model.blocks import PERIOD, STEPS, UI


# PRINTED FIGURES


def test_figures_reads_name_number_lines():
    text = "title\nsettle_error_pct = 0.96\n  droop_uv=12.5\nnote: x = y\nsupply_ma = -1.2e+00\n"
    assert record.figures(text, "deck") == {"settle_error_pct": 0.96, "droop_uv": 12.5, "supply_ma": -1.2}


@pytest.mark.parametrize("text", ["error: 3 measures failed\ngain = 1", "gain = nan", "gain = inf"])
def test_figures_fail_on_errors_and_non_finite_values(text):
    with pytest.raises(record.RecordError):
        record.figures(text, "deck")


def test_pick_fails_on_a_missing_figure():
    assert record.pick({"a": 1.0, "b": 2.0}, "deck", "b", "a") == [2.0, 1.0]
    with pytest.raises(record.RecordError, match="printed no c"):
        record.pick({"a": 1.0}, "deck", "a", "c")


# TAPS


def curves(base=0.002):
    held = np.array([-0.3, -0.1, -0.05, 0.05, 0.1, 0.3])
    codes = np.array([0, 64, 127])
    out = {}
    for tap, gain in (("pre", 0.4), ("main", 1.6), ("post", 0.8)):
        out[tap] = (codes, held, base + gain * codes[:, None] / 127 * held[None, :])
    return out


def test_tap_entries_count_the_summer_offset_once():
    entries = record.tap_entries(curves(base=0.002))
    main = np.array(entries["main"]["outputs"])
    pre = np.array(entries["pre"]["outputs"])
    post = np.array(entries["post"]["outputs"])
    assert main[0] == pytest.approx([0.002] * 6)
    assert pre[0] == pytest.approx([0.0] * 6, abs=1e-12)
    assert post[2][-1] == pytest.approx(0.8 * 0.3)
    assert pre[2][0] == pytest.approx(-0.4 * 0.3)
    transfer = blocks.Transfer.checked("pre", entries["pre"])
    assert transfer(127, 0.1) == pytest.approx(0.04)
    assert transfer(127 | 0x80, 0.1) == pytest.approx(-0.04)


def test_tap_entries_fail_without_code_zero_or_on_unequal_offsets():
    table = curves()
    codes, held, outputs = table["post"]
    table["post"] = (codes + 1, held, outputs)
    with pytest.raises(record.RecordError, match="code 0"):
        record.tap_entries(table)
    table = curves()
    codes, held, outputs = table["main"]
    table["main"] = (codes, held, outputs + 0.01)
    with pytest.raises(record.RecordError, match="differs"):
        record.tap_entries(table)


# CLOCKS


def test_pi_table_of_a_linear_interpolator_is_exact_across_the_wrap():
    step = PERIOD / STEPS
    codes = np.arange(0, STEPS, 8)
    start = 2.9e-9  # the table runs past the end of the period
    table = record.pi_table(codes, start + codes * step)
    assert table == pytest.approx(start + np.arange(STEPS) * step, abs=1e-16)


def test_pi_table_keeps_a_bend_between_measured_codes():
    codes = np.arange(0, STEPS, 8)
    step = PERIOD / STEPS
    instants = codes * step + np.where(codes == 64, 10e-12, 0.0)
    table = record.pi_table(codes, instants)
    assert table[64] == pytest.approx(64 * step + 10e-12)
    assert table[60] == pytest.approx(60 * step + 5e-12)


@pytest.mark.parametrize("code", [0, 96])
def test_pi_table_from_one_code_is_the_mean_step_through_it(code):
    step = PERIOD / STEPS
    table = record.pi_table([code], [3.1e-9])
    assert table[code] == pytest.approx(3.1e-9, abs=1e-16)
    assert np.diff(table) == pytest.approx(np.full(STEPS - 1, step), abs=1e-16)
    assert table[0] == pytest.approx(3.1e-9 - code * step, abs=1e-16)


def test_pi_table_rejects_a_garbled_code():
    with pytest.raises(record.RecordError):
        record.pi_table([], [])
    with pytest.raises(record.RecordError):
        record.pi_table([130], [1e-9])
    with pytest.raises(record.RecordError):
        record.pi_table([2.5], [1e-9])
    with pytest.raises(record.RecordError):
        record.pi_table([0], [np.nan])


@pytest.mark.parametrize("scale", [2.0, -1.0])
def test_pi_table_fails_on_a_doubled_or_reversed_table(scale):
    codes = np.arange(0, STEPS, 8)
    with pytest.raises(record.RecordError):
        record.pi_table(codes, scale * codes * PERIOD / STEPS)


def test_clock_delays_are_the_median_from_p0():
    p0 = np.array([1.0e-9, 1.1e-9, 1.2e-9])
    offsets = np.array([0.9e-9, 1.7e-9, 2.5e-9, 3.3e-9])
    instants = p0[:, None] + offsets[None, :]
    instants[1, 2] += 50e-12  # one outlier
    assert record.clock_delays(p0, instants) == pytest.approx(offsets, abs=1e-15)
    with pytest.raises(record.RecordError):
        record.clock_delays(p0, instants[:, :3])
    with pytest.raises(record.RecordError):
        record.clock_delays(p0 + 2e-9, instants)


# FRONT END


def test_on_record_axis_moves_the_pulse_to_the_bench_origin():
    grid = np.arange(0, 10e-9, 5e-12)
    pulse = np.where((grid >= 1e-9) & (grid < 2e-9), 1.0, 0.0)
    time = np.arange(0, 20e-9, 1e-12)
    placed = record.on_record_axis(time, grid, pulse)
    rise = time[np.argmax(placed > 0.5)]
    assert rise == pytest.approx(sources.offset() + 1e-9, abs=6e-12)
    assert placed[0] == 0.0


def sweep(top=100e9, step=20e6, corner=5e6):
    """An .ac-like grid: ten points a decade to corner, then linear."""
    decades = np.log10(corner / 100)
    return np.concatenate([np.geomspace(100, corner, int(10 * decades), endpoint=False),
                           np.arange(corner, top + 1, step)])


def away_from_corners(time, start, width=30e-12):
    """Samples more than width from the pulse's start and end, where a transfer cut at its top rings."""
    return np.minimum(np.abs(time - start), np.abs(time - start - UI)) > width


def test_transfer_pulse_of_a_single_pole_is_its_known_pulse():
    amplitude, tau, delay = 0.5, 300e-12, 3e-9
    frequency = sweep()
    transfer = amplitude * np.exp(-2j * np.pi * frequency * delay) / (1 + 2j * np.pi * frequency * tau)
    grid = np.arange(0, 30 * UI, 2.5e-12)
    known = blocks.single_pole(grid, delay, tau, amplitude)
    pulse = record.transfer_pulse(frequency, transfer, grid, 2e-6, amplitude=1.0, edge=0.0)
    clear = away_from_corners(grid, delay)
    assert np.max(np.abs(pulse - known)[clear]) < 2e-4 * amplitude
    assert np.max(np.abs(pulse - known)[grid > delay + 3 * UI]) < 2e-6 * amplitude

    # a doubled transfer and a swapped sign of the phase
    doubled = record.transfer_pulse(frequency, 2 * transfer, grid, 2e-6, amplitude=1.0, edge=0.0)
    assert np.max(np.abs(doubled - known)) > 0.4 * amplitude
    mirrored = record.transfer_pulse(frequency, np.conj(transfer), grid, 2e-6, amplitude=1.0, edge=0.0)
    assert np.max(np.abs(mirrored - known)) > 0.4 * amplitude


def test_transfer_pulse_keeps_the_droop_of_a_coupling_capacitor():
    # A high pass of tau_high ahead of the pole gives A tau_high / (tau_high - tau) times the pole's pulse less
    # the high pass's own, so the tail sits at about -A UI / tau_high.
    amplitude, tau, tau_high = 0.5, 300e-12, 1e-6
    frequency = sweep(corner=50e6)
    s = 2j * np.pi * frequency
    transfer = amplitude * s * tau_high / ((1 + s * tau_high) * (1 + s * tau))
    grid = np.arange(0, 30 * UI, 2.5e-12)
    scale = amplitude * tau_high / (tau_high - tau)
    known = scale * (blocks.single_pole(grid, 0.0, tau, 1.0) - blocks.single_pole(grid, 0.0, tau_high, 1.0))
    droop = amplitude * UI / tau_high
    tail = grid > 8 * UI
    assert np.max(np.abs(known[tail] + droop)) < 0.1 * droop

    # four time constants leave 2 % of the droop in the next period, one leaves 58 %
    pulse = record.transfer_pulse(frequency, transfer, grid, 4 * tau_high, amplitude=1.0, edge=0.0)
    assert np.max(np.abs(pulse - known)[tail]) < 0.03 * droop
    assert np.max(np.abs(pulse - known)[away_from_corners(grid, 0.0)]) < 2e-4 * amplitude
    short = record.transfer_pulse(frequency, transfer, grid, tau_high, amplitude=1.0, edge=0.0)
    assert np.max(np.abs(short - known)[tail]) > 0.3 * droop


def test_transfer_pulse_of_the_bench_symbol_has_its_area():
    # The area of a pulse is the transfer at zero frequency times the symbol's 0.4 V for one UI.
    frequency = sweep(top=8e9, step=10e6)
    transfer = 0.3 / (1 + 2j * np.pi * frequency * 100e-12)
    grid = np.arange(0, 20 * UI, 5e-12)
    pulse = record.transfer_pulse(frequency, transfer, grid, 2e-6)
    assert np.sum(pulse) * 5e-12 == pytest.approx(0.3 * sources.SWING / 2 * UI, rel=1e-3)
    assert np.interp(UI / 2, grid, pulse) == pytest.approx(0.3 * sources.SWING / 2 * (1 - np.exp(-4)), rel=1e-3)


def test_transfer_pulse_fails_on_a_garbled_or_short_transfer():
    frequency = sweep(top=8e9, step=10e6)
    transfer = 1 / (1 + 2j * np.pi * frequency * 100e-12)
    grid = np.arange(0, 20 * UI, 5e-12)
    broken = transfer.copy()
    broken[40] = np.nan
    for args in ((frequency, broken), (frequency[::-1], transfer), (frequency[:-1], transfer),
                 (frequency[:5], transfer[:5]), (frequency - frequency[0], transfer)):
        with pytest.raises(record.RecordError):
            record.transfer_pulse(*args, grid, 2e-6)
    with pytest.raises(record.RecordError, match="cannot carry"):
        record.transfer_pulse(frequency, transfer, np.arange(0, 20 * UI, 100e-12), 2e-6)
    with pytest.raises(record.RecordError, match="period"):
        record.transfer_pulse(frequency, transfer, grid, 20 * UI)
    with pytest.raises(record.RecordError, match="uniform"):
        record.transfer_pulse(frequency, transfer, grid ** 1.01, 2e-6)


def test_kick_terms_read_the_trace_at_the_sampling_edge():
    grid = np.arange(-UI, 3 * UI, 5e-12)
    kick = 0.02 * (grid + UI) / UI
    offset, gain = record.kick_terms(grid, kick)
    assert offset == pytest.approx(-UI)
    assert gain == pytest.approx(0.02)
    with pytest.raises(record.RecordError):
        record.kick_terms(grid[grid > 0], kick[grid > 0])


# THRESHOLDS


def test_threshold_table_starts_at_code_zero_for_one_sign():
    found = {"thr_0_0_mv": 10.0, "thr_0_32_mv": 145.0, "thr_0_63_mv": 242.0, "thr_1_0_mv": 9.0, "thr_1_63_mv": -219.0}
    codes, volts = record.threshold_table(found)
    assert list(codes) == [0, 32, 63]
    assert volts == pytest.approx([0.0, 0.135, 0.232])
    with pytest.raises(record.RecordError):
        record.threshold_table(found, sign=1)
    with pytest.raises(record.RecordError):
        record.threshold_table({"thr_0_32_mv": 145.0, "thr_0_63_mv": 242.0})


def test_slicer_entries_null_a_known_threshold():
    # The decks print thresholds: +5 mV for the data slicers and +9.6 mV for the error
    # slicer at trim code 32, with 2.5 mV a code, where a higher code moves the threshold
    # negative. Code 34 then puts the data slicer's threshold at 0 and code 36 the error
    # slicer's (9.6 / 2.5 rounds to 4); a swapped sign gives 30 and 28, a factor of 2 in
    # the offset 36 and 40.
    entries = record.slicer_entries(5.0, 9.6, 2.5, 0.3)
    figures = blocks.synthetic(**entries)
    codes = {"tap_pre": 0, "tap_main": 127, "tap_post": 0}
    trims = figures.ideal_trims(codes)
    assert [trims[f"trim_d{k}"] for k in range(4)] == [34] * 4
    assert trims["trim_e"] == 36
    assert figures.trim_volts(33) == pytest.approx(2.5e-3)
    assert figures.slicer_noise == pytest.approx(0.3e-3)
    # threshold at code 32, as the plant and the eye decide (y + offset + trim > 0)
    assert -(figures.slicer_offset[0] + figures.trim_volts(32)) == pytest.approx(5e-3)
    assert -(figures.slicer_offset[4] + figures.trim_volts(32)) == pytest.approx(9.6e-3)
    with pytest.raises(blocks.BlockError):
        blocks.synthetic(**record.slicer_entries(150.0, 9.6, 2.5, 0.3))


# LOCKED PHASE AND WORST PICK


def test_phase_histogram_keeps_every_phase():
    phases = np.array([1.0e-9, 1.0e-9, 1.0105e-9, 1.0205e-9])
    centres, counts = record.phase_histogram(phases)
    assert counts.sum() == 4
    assert np.sum(centres * counts) / 4 == pytest.approx(phases.mean(), abs=1e-12)
    with pytest.raises(record.RecordError):
        record.phase_histogram([])
    with pytest.raises(record.RecordError):
        record.phase_histogram([1e-9, np.nan])


def test_worst_margin_picks_the_smaller_in_both_orders():
    assert record.worst_margin({"100": 0.31, "-100": 0.22}) == (0.22, "-100")
    assert record.worst_margin({"100": 0.22, "-100": 0.31}) == (0.22, "100")
    with pytest.raises(record.RecordError):
        record.worst_margin({})
    with pytest.raises(record.RecordError):
        record.worst_margin({"100": float("nan"), "-100": 0.3})


# RECORD


def test_build_fails_on_a_figure_in_the_wrong_unit():
    known = blocks.synthetic().to_dict()
    arguments = dict(corner="tt", time=known["time"], channel=known["channel"], fext=known["fext"],
                     front_end=known["channel"], front_end_fext=known["fext"], kick=(-UI, 0.01),
                     th={name: known[name] for name in ("th_gain", "th_bandwidth", "th_droop", "th_noise",
                                                        "th_feedthrough", "th_pedestal")},
                     taps=known["taps"],
                     slicers={name: known[name] for name in ("slicer_offset", "slicer_noise", "trim_step")},
                     thresholds=(known["threshold_codes"], known["threshold_volts"]),
                     noise={"ctle_noise": known["ctle_noise"], "summer_noise": known["summer_noise"]},
                     pi_phase=known["pi_phase"], clock_delay=known["clock_delay"])
    built = record.build(**arguments)
    assert built.kick_gain == pytest.approx(0.01)
    arguments["th"] = dict(arguments["th"], th_noise=0.3)  # mV taken for V
    with pytest.raises(record.RecordError):
        record.build(**arguments)


# LANE SETTINGS


def test_settings_from_codes_split_sign_and_magnitude():
    codes = {"pi_code": 5, "thr": 20, "thr_sign": 1, "tap_pre": 0x83, "tap_main": 100, "tap_post": 0x8A,
             "trim_d0": 30, "trim_d1": 31, "trim_d2": 32, "trim_d3": 33, "trim_e": 36}
    settings = ports.settings_from_codes(codes)
    assert (settings["pre"], settings["sp"], settings["post"], settings["so"]) == (3, 1, 10, 1)
    assert (settings["main"], settings["sm"], settings["trime"], settings["trim2"]) == (100, 0, 36, 32)
    bits = dict(ports.lane_codes(settings))
    assert bits["thr_sign"] == 1 and bits["sp"] == 1 and bits["sm"] == 0
    assert ports.read_codes(ports.lane_codes(settings))["trim3"] == 33
    with pytest.raises(ports.PortError):
        ports.settings_from_codes({k: v for k, v in codes.items() if k != "trim_e"})
    with pytest.raises(ports.PortError):
        ports.settings_from_codes(dict(codes, tap_main=300))


# TRACKING


def test_track_bandwidth_recovers_a_known_pole_and_fails_without_one():
    time = np.arange(0, 20e-9, 5e-12)
    pulse = np.where((time > 1e-9) & (time < 1.8e-9), 0.1, 0.0)
    pulse = record.first_order(time, pulse, 60e-12)  # the input is itself smooth
    for tau in (15e-12, 40e-12, 120e-12):
        held = record.first_order(time, pulse, tau)
        assert record.track_bandwidth(time, pulse, held) == pytest.approx(1 / (2 * np.pi * tau), rel=0.02)
    held = record.first_order(time, pulse, 40e-12)
    with pytest.raises(record.RecordError, match="gain"):
        record.track_bandwidth(time, pulse, 2 * held)
    with pytest.raises(record.RecordError):
        record.track_bandwidth(time, pulse, -held)
    with pytest.raises(record.RecordError):
        record.track_bandwidth(time, pulse, held[:-1])


def test_first_order_keeps_a_constant_and_reaches_a_step_with_its_time_constant():
    time = np.arange(0, 2e-9, 1e-12)
    assert record.first_order(time, np.full(time.size, 0.3), 50e-12) == pytest.approx(0.3)
    step = np.where(time >= 0.5e-9, 1.0, 0.0)
    out = record.first_order(time, step, 50e-12)
    assert np.interp(0.55e-9, time, out) == pytest.approx(1 - np.exp(-1), abs=0.02)


def test_locked_margins_zero_where_the_logic_never_tracked():
    statuses = {"100": 5, "-100": 12}
    margins = record.locked_margins(statuses, {"100": 0.28}, 5)
    assert margins == {"100": 0.28, "-100": 0.0}
    assert record.worst_margin(margins) == (0.0, "-100")
    swapped = record.locked_margins({"100": 12, "-100": 5}, {"-100": 0.27}, 5)
    assert record.worst_margin(swapped) == (0.0, "100")
    assert record.worst_margin(record.locked_margins({"100": 5, "-100": 5}, {"100": 0.28, "-100": 0.25}, 5)) \
        == (0.25, "-100")


def test_locked_margins_reject_missing_and_garbled_inputs():
    with pytest.raises(record.RecordError):
        record.locked_margins({}, {}, 5)
    with pytest.raises(record.RecordError):
        record.locked_margins({"100": 5}, {}, 5)
    with pytest.raises(record.RecordError):
        record.locked_margins({"100": 5}, {"100": float("nan")}, 5)
