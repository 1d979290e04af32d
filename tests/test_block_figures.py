import os
import sys
from types import SimpleNamespace

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import lane_bench  # noqa: E402
from raw_files import write_point  # noqa: E402
from lane import operating, spice  # noqa: E402

PRINTED = {
    "th_quad_hold": {"gain": 0.877, "droop_uv": 317.0, "feedthrough_db": -20.0, "pedestal_mv": -0.06},
    "th_quad_noise": {"sampled_noise_mv": 0.24, "output_noise_mv": 0.29, "output_noise_20g_mv": 0.35},
    "ctle_noise": {"input_noise_uv": 178.0, "output_noise_mv": 0.30},
    "summer_noise": {"held_cm_v": 1.08, "out_noise_mv": 0.89},
    "slicer_dc_record": {"offset_mv": 1.5, "e_offset_mv": -2.0, "trim_step_mv": 2.5},
    "slicer_eslicer_record": {"thr_0_0_mv": 3.0, "thr_0_16_mv": 43.0, "thr_0_32_mv": 83.0},
    "slicer_noise_record": {"noise_mv": 0.32},
}


def corner(tmp_path):
    return SimpleNamespace(name="tt", vdd=1.8, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                           folder=tmp_path)


def printed(monkeypatch, changes=None):
    figures = {name: dict(values) for name, values in PRINTED.items()}
    for name, values in (changes or {}).items():
        figures[name] = values
    monkeypatch.setattr(lane_bench, "block_deck", lambda corner, name: (figures[name], 2.0))


def fake_run(log, point):
    def run(deck):
        deck.with_suffix(".log").write_text(log)
        if point is not None:
            write_point(deck.parent / "op_check.raw", point)
        return 3.0
    return run


# BLOCK FIGURES


def test_figures_reach_the_record_in_volts(monkeypatch, tmp_path):
    printed(monkeypatch)
    th, slicers, thresholds, noise, reported, cpu = lane_bench.block_figures(corner(tmp_path))
    assert th["th_droop"] == pytest.approx(317e-6)
    assert th["th_feedthrough"] == pytest.approx(0.1)
    assert th["th_pedestal"] == pytest.approx(-60e-6)
    assert th["th_noise"] == pytest.approx(0.29e-3)
    assert noise == pytest.approx({"ctle_noise": 178e-6, "summer_noise": 0.89e-3})
    assert cpu == pytest.approx(2.0 * len(lane_bench.BLOCK_DECKS))
    # thresholds of +1.5 mV (data) and -2.0 mV (error) enter the model with their sign
    # turned, the data slicers' four first; swapped slicers or an unturned sign fail
    assert slicers["slicer_offset"] == pytest.approx([-1.5e-3] * 4 + [2.0e-3])
    assert slicers["trim_step"] == pytest.approx(2.5e-3)
    assert slicers["slicer_noise"] == pytest.approx(0.32e-3)


def test_noise_figures_for_the_rows_keep_their_own_decks(monkeypatch, tmp_path):
    printed(monkeypatch)
    *_, reported, _ = lane_bench.block_figures(corner(tmp_path))
    assert reported == {"th_sampled_noise_mv": 0.24, "th_output_noise_mv": 0.29, "ctle_input_noise_uv": 178.0}


def test_the_record_reads_the_cut_decks():
    assert {"th_quad_hold", "summer_noise"} <= set(lane_bench.BLOCK_DECKS)
    assert not {"th_quad_tran", "summer_tap"} & set(lane_bench.BLOCK_DECKS)


@pytest.mark.parametrize("deck, figure", [("th_quad_hold", "droop_uv"), ("th_quad_hold", "pedestal_mv"),
                                          ("th_quad_noise", "sampled_noise_mv"), ("summer_noise", "out_noise_mv"),
                                          ("ctle_noise", "input_noise_uv")])
def test_a_missing_figure_fails(monkeypatch, tmp_path, deck, figure):
    values = {name: value for name, value in PRINTED[deck].items() if name != figure}
    printed(monkeypatch, {deck: values})
    with pytest.raises(spice.SimulationError, match=figure):
        lane_bench.block_figures(corner(tmp_path))


# BLOCK DECK


def test_a_deck_reads_its_printed_figures(monkeypatch, tmp_path):
    point = {"v(vdd)": 1.8, "v(vcm)": 2 / 7 * 1.8, "v(h0_p)": 1.08}
    monkeypatch.setattr(lane_bench.spice, "run", fake_run("droop_uv = 317.13\npedestal_mv = -0.0597\n", point))
    figures, cpu = lane_bench.block_deck(corner(tmp_path), "th_quad_hold")
    assert figures == {"droop_uv": 317.13, "pedestal_mv": -0.0597}
    assert cpu == 3.0


def test_a_failed_measure_fails(monkeypatch, tmp_path):
    point = {"v(vdd)": 1.8, "v(vcm)": 2 / 7 * 1.8}
    monkeypatch.setattr(lane_bench.spice, "run", fake_run("error: 2 measures failed\n", point))
    with pytest.raises(spice.SimulationError, match="measures failed"):
        lane_bench.block_deck(corner(tmp_path), "th_quad_hold")


@pytest.mark.parametrize("node, value", [("v(vcm)", 2 / 7 * 1.8 + 0.012), ("v(vcm)", 2 / 7 * 1.8 - 0.012),
                                         ("v(h0_p)", 2.2), ("v(h0_p)", -0.4)])
def test_an_operating_point_off_the_rails_or_divider_fails(monkeypatch, tmp_path, node, value):
    point = {"v(vdd)": 1.8, "v(vcm)": 2 / 7 * 1.8, "v(h0_p)": 1.08, node: value}
    monkeypatch.setattr(lane_bench.spice, "run", fake_run("out_noise_mv = 0.89\n", point))
    with pytest.raises(operating.OperatingPointError):
        lane_bench.block_deck(corner(tmp_path), "summer_noise")
