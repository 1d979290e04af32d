import os
import sys
import tomllib

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import crossed_config  # noqa: E402


def project_and_limits():
    project = {
        "library": {"cells": ["slicer"], "schematic": "blocks/{cell}.sp"},
        "spice": {"init": ["set num_threads=1"]},
        "bench": [{"name": n, "deck": f"benches/{n}.sp"} for n in crossed_config.BENCHES] + [
            {"name": "lane", "command": "lane"}],
        "spec": [
            {"name": "trim", "figure": "slicer_dc.trim_range_high_mv", "min": 60, "unit": "mV"},
            {"name": "trim_cold", "figure": "slicer_dc.trim_range_high_mv", "min": 60, "corners": ["slow"],
             "at": {"temp": [-20]}, "reason": "a crossing"},
            {"name": "droop", "figure": "th_quad_tran.droop_uv", "max": 1000, "at": {"temp": [95]}},
            {"name": "eye", "figure": "lane.eye_height_mv", "min": 40},
        ],
    }
    limits = {
        "kind": "models", "kit": "sky130", "models": {"no_liberty": "analog"},
        "corner": [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}],
        "spec": [{"name": "dnl", "figure": "tapdac.dnl_worst_lsb", "max": 1, "samples": 30}],
    }
    return project, limits


def test_config_holds_the_crossings_and_the_rows_of_its_benches():
    text, rows = crossed_config.build(*project_and_limits())
    config = tomllib.loads(text)
    names = [c["name"] for c in config["corner"]]
    assert names == ["tt", "ss_cold", "ff_hot_lowv", "ss_rc_low", "ff_rc_high"]
    cold = config["corner"][1]
    assert (cold["process"], cold["vdd"], cold["temp"], cold["res"], cold["cap"]) == ("ss", 1.71, -20, "high", "high")
    assert [b["name"] for b in config["bench"]] == crossed_config.BENCHES
    specs = {r["name"]: r for r in config["spec"]}
    # the lane's row has no bench here, the crossing row is left out, samples and at are dropped
    assert sorted(specs) == ["dnl", "droop", "trim"] and rows == 3
    assert "samples" not in specs["dnl"] and "at" not in specs["droop"]
    assert "include" not in config


def test_config_fails_without_a_bench_or_a_row():
    project, limits = project_and_limits()
    project["bench"] = [b for b in project["bench"] if b["name"] != "wordmap"]
    with pytest.raises(SystemExit):
        crossed_config.build(project, limits)
    project, limits = project_and_limits()
    project["spec"], limits["spec"] = [], []
    with pytest.raises(SystemExit):
        crossed_config.build(project, limits)
