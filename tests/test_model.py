"""Tests of the model bench's parameter extraction and of the real-number model."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases"
sys.path.insert(0, str(REPOSITORY / "model"))

import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402


def need(tool):
    path = shutil.which(tool)
    assert path, f"{tool} is not on PATH, so the model bench cannot be checked"
    return path


@pytest.fixture
def simulator(tmp_path):
    need("ngspice")
    header = tmp_path / "header.spice"
    header.write_text("* no kit: the stand-ins are ideal\n")
    return model_bench.Simulator(tmp_path, header, CASES / "model_standin_cells.spice", 1.8)


# Known answers on an RC stand-in

def test_sweep_gives_the_transconductance(simulator):
    dv, current = model_bench.leak_sweep(simulator)
    assert -model_bench.slope_at_zero(dv, current, model_bench.GM_WINDOW) == pytest.approx(2e-6, rel=1e-3)
    # the 1 GOhm on iin draws 1 nA from the pin held at 1 V, which the mirror puts on vmem
    assert model_bench.zero_crossing(dv, current) == pytest.approx(1e-9 / 2e-6, rel=0.01)


def test_rc_decay_gives_its_tau(simulator):
    taus = model_bench.leak_tau(simulator)
    assert taus == pytest.approx([1.0, 1.0], rel=0.01)


def test_test_source_and_mirror(simulator):
    test_current, gain = model_bench.test_source(simulator)
    assert test_current == pytest.approx(2e-6, rel=1e-3)
    assert gain == pytest.approx(1.0, rel=1e-3)


def test_trip_point_of_an_ideal_comparator(simulator):
    assert model_bench.comparator_trip(simulator) == pytest.approx(1.2, abs=1e-3)


# The model against its closed form

def write_linear_model(folder, capacitance, gm, t_refractory, t_delay=0.0):
    parameters = {
        "capacitance": capacitance, "e_leak": 0.9, "mirror_gain": 1.0, "i_test": 2e-6,
        "v_trip": 1.2, "t_delay": t_delay, "t_refractory": t_refractory, "v_reset": 0.8, "v_start": 0.9,
    }
    dv = [step * 0.01 for step in range(-80, 81)]
    current = [-gm * x for x in dv]
    model_bench.write_parameters(folder / "model_parameters.txt", parameters, dv, current, "test")


def closed_form_rate(current, capacitance, gm, t_refractory, t_delay=0.0):
    target = 0.9 + current / gm
    charge = capacitance / gm * math.log((target - 0.8) / (target - 1.2))
    return 1.0 / (charge + t_delay + t_refractory)


@pytest.mark.parametrize("current", [1e-6, 2e-6, 4e-6])
def test_model_rate_matches_closed_form(tmp_path, current):
    need("iverilog")
    write_linear_model(tmp_path, 2e-12, 2e-6, 0.5e-6)
    model = model_bench.Model(tmp_path)
    rate = model_bench.rate(model.spikes(12e-6, current=current), 0.0)
    assert rate == pytest.approx(closed_form_rate(current, 2e-12, 2e-6, 0.5e-6), rel=0.01)


def test_model_rate_with_delay_and_other_values(tmp_path):
    need("iverilog")
    write_linear_model(tmp_path, 1.5e-12, 3e-6, 0.3e-6, t_delay=40e-9)
    model = model_bench.Model(tmp_path)
    rate = model_bench.rate(model.spikes(12e-6, current=2e-6), 0.0)
    assert rate == pytest.approx(closed_form_rate(2e-6, 1.5e-12, 3e-6, 0.3e-6, 40e-9), rel=0.01)


def test_model_stays_silent_below_rheobase(tmp_path):
    need("iverilog")
    write_linear_model(tmp_path, 2e-12, 2e-6, 0.5e-6)
    model = model_bench.Model(tmp_path)
    # 0.6 uA needs exactly 0.3 V above E_leak, so 0.55 uA never reaches the trip point
    assert model.spikes(10e-6, current=0.55e-6) == []


def test_model_refuses_missing_parameter(tmp_path):
    need("iverilog")
    write_linear_model(tmp_path, 2e-12, 2e-6, 0.5e-6)
    path = tmp_path / "model_parameters.txt"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("v_trip")))
    model = model_bench.Model(tmp_path)
    with pytest.raises(BenchError):
        model.spikes(2e-6, current=2e-6)


def test_model_refuses_garbled_sweep(tmp_path):
    need("iverilog")
    write_linear_model(tmp_path, 2e-12, 2e-6, 0.5e-6)
    path = tmp_path / "model_parameters.txt"
    path.write_text(path.read_text().replace("leak 0.0000", "leak 0.0000 oops\nleak -0.5000"))
    model = model_bench.Model(tmp_path)
    with pytest.raises(BenchError):
        model.spikes(2e-6, current=2e-6)


# Worst picks and parsing

@pytest.mark.parametrize("low, high", [(4.9e-7, -5.1e-7), (5.1e-7, -4.9e-7)])
def test_tail_takes_the_larger_end(low, high):
    assert model_bench.tail_current([low, 0.0, high]) == pytest.approx(5.1e-7)


@pytest.mark.parametrize("first, second", [(1.5, 2.5), (2.5, 1.5)])
def test_figures_keeps_both_values_in_order(first, second):
    text = f"tau_us = {first}\nother = 3\ntau_us = {second}\n"
    assert model_bench.figures(text, "tau_us", 2) == [first, second]


@pytest.mark.parametrize("text", ["", "tau_us = nan\ntau_us = 1\n", "tau_us = 1\n", "tau_us = one\ntau_us = 1\n"])
def test_figures_refuses_garbled_or_missing(text):
    with pytest.raises(BenchError):
        model_bench.figures(text, "tau_us", 2)


@pytest.mark.parametrize("text", ["", "1.0 2.0\n1.1\n", "1.0 2.0\n1.1 x\n", "1.0 inf\n"])
def test_columns_refuse_garbled_data(tmp_path, text):
    path = tmp_path / "sweep.dat"
    path.write_text(text)
    with pytest.raises(BenchError):
        model_bench.read_columns(path, 2)


def test_rate_needs_enough_spikes():
    with pytest.raises(BenchError):
        model_bench.rate([1e-6, 2e-6, 3e-6], 0.0)


def test_rate_skips_the_first_interval():
    edges = [0.5e-6, 2.0e-6, 3.0e-6, 4.0e-6, 5.0e-6]
    assert model_bench.rate(edges, 0.0) == pytest.approx(1e6)


def test_zero_crossing_needs_a_sign_change():
    with pytest.raises(BenchError):
        model_bench.zero_crossing([-0.1, 0.0, 0.1], [1e-7, 5e-8, 1e-8])


def test_bench_exits_nonzero_when_ngspice_fails(tmp_path, monkeypatch, capsys):
    need("ngspice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "model_standin_cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert model_bench.main() == 1
    assert "rate_error_pct" not in capsys.readouterr().out
