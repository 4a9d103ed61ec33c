"""Tests of the EKV extraction and the leak OTA bounds."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases"
sys.path.insert(0, str(REPOSITORY / "ekv"))

import extract  # noqa: E402

UT = extract.thermal_voltage(27.0)

# Known answers of the synthetic curves, as written by ekv_make_cases.py
NMOS = {"n": 1.25, "beta": 200e-6, "vt0": 0.45}
PMOS = {"n": 1.38, "beta": 1.6e-3, "vt0": 0.95}


# Synthetic curves with known parameters

@pytest.mark.parametrize("name, known", [("nmos", NMOS), ("pmos", PMOS)])
def test_synthetic_curve_is_recovered(name, known):
    vgs, current = extract.read_sweep(CASES / f"ekv_{name}_synthetic.dat")
    fit = extract.extract(vgs, current, width=2.0, length=1.0, ut=UT)
    assert fit.n == pytest.approx(known["n"], rel=0.01)
    assert fit.beta == pytest.approx(known["beta"], rel=0.03)
    assert fit.vt0 == pytest.approx(known["vt0"], abs=0.01)
    assert fit.mu_cox == pytest.approx(known["beta"] / 2.0, rel=0.03)


def test_two_curves_are_told_apart():
    nmos = extract.extract(*extract.read_sweep(CASES / "ekv_nmos_synthetic.dat"), 1.0, 1.0, UT)
    pmos = extract.extract(*extract.read_sweep(CASES / "ekv_pmos_synthetic.dat"), 1.0, 1.0, UT)
    assert pmos.n > nmos.n
    assert pmos.vt0 - nmos.vt0 == pytest.approx(0.5, abs=0.02)


def test_slope_factor_follows_temperature():
    vgs, current = extract.read_sweep(CASES / "ekv_nmos_synthetic.dat")
    n_cold, _ = extract.slope_factor(vgs, current, extract.thermal_voltage(0.0))
    assert n_cold == pytest.approx(NMOS["n"] * 300.15 / 273.15, rel=0.01)


# EKV model

def test_gate_voltage_inverts_current():
    for current in (1e-9, 0.25e-6, 20e-6):
        vg = extract.ekv_gate_voltage(current, 1.2, 300e-6, 0.4, UT)
        assert extract.ekv_current(vg, 1.2, 300e-6, 0.4, UT) == pytest.approx(current, rel=1e-9)


def test_source_voltage_carries_body_effect():
    n, beta, vt0, current = 1.2, 300e-6, 0.4, 0.25e-6
    vs = extract.ekv_source_voltage(current, 0.9, n, beta, vt0, UT)
    assert extract.ekv_current(0.9, n, beta, vt0, UT, vs=vs) == pytest.approx(current, rel=1e-9)
    assert 0.9 - vs > extract.ekv_gate_voltage(current, n, beta, vt0, UT)


def test_gm_matches_numerical_derivative():
    n, beta, vt0 = 1.2, 300e-6, 0.4
    for current in (1e-9, 0.25e-6, 20e-6):
        vg = extract.ekv_gate_voltage(current, n, beta, vt0, UT)
        step = 1e-5
        slope = (extract.ekv_current(vg + step, n, beta, vt0, UT)
                 - extract.ekv_current(vg - step, n, beta, vt0, UT)) / (2 * step)
        assert extract.ekv_gm(current, n, beta, UT) == pytest.approx(slope, rel=1e-4)


def test_weak_inversion_gm_is_id_over_n_ut():
    gm = extract.ekv_gm(1e-12, 1.3, 1e-3, UT)
    assert gm == pytest.approx(1e-12 / (1.3 * UT), rel=1e-3)


# Leak OTA bounds

def test_leak_bounds_meet_the_degeneration_formula():
    pair = extract.EkvParameters(1.17, 1.5 * 260e-6, 0.41, 260e-6, 0.0)
    load = extract.EkvParameters(1.26, 20 * 79e-6, 1.01, 79e-6, 0.0)
    bounds = extract.leak_bounds(pair, load, UT, 1.62)
    assert bounds.gm_target == pytest.approx(2e-6)
    assert 1 / bounds.gm_pair + pair.n * bounds.resistance == pytest.approx(1 / 2e-6)
    assert bounds.linear_range == pytest.approx(0.25)
    assert bounds.rail == pytest.approx(1.52)
    assert bounds.drain_headroom == pytest.approx(1.52 - bounds.vsg_load - bounds.vs_pair)
    assert bounds.tail_headroom == pytest.approx(bounds.vs_pair - 0.25e-6 * bounds.resistance)
    assert 0.9 < bounds.vsg_load < 1.1


def test_weak_pair_cannot_reach_target():
    pair = extract.EkvParameters(1.17, 1e-9, 0.41, 1e-9, 0.0)
    load = extract.EkvParameters(1.26, 1.6e-3, 1.01, 79e-6, 0.0)
    with pytest.raises(extract.FitError, match="cannot reach"):
        extract.leak_bounds(pair, load, UT, 1.8)


# Leak trim need

def test_trim_need_meets_tau_with_the_coefficient_put_back():
    pair = extract.EkvParameters(1.17, 1.5 * 260e-6, 0.41, 260e-6, 0.0)
    need = extract.trim_need(pair, UT, 2.25e-12, 1.15, 0.0)
    gm_pair = extract.ekv_gm(0.25e-6, pair.n, pair.beta, UT)
    assert 2.25e-12 * (1 / gm_pair + pair.n * need.needed_r) == pytest.approx(1e-6)
    assert need.untrimmed_r == pytest.approx(extract.DEGENERATION_R * 1.15 * extract.tempco_factor(0.0))
    assert need.factor == pytest.approx(need.needed_r / need.untrimmed_r)


def test_trim_need_rises_with_a_smaller_membrane_and_hotter_resistors():
    pair = extract.EkvParameters(1.17, 1.5 * 260e-6, 0.41, 260e-6, 0.0)
    cold = extract.trim_need(pair, UT, 2.25e-12, 1.0, 0.0)
    hot = extract.trim_need(pair, UT, 1.75e-12, 1.0, 85.0)
    assert hot.factor > 1 > cold.factor


@pytest.mark.parametrize("temperature, factor", [(25, 1.0), (0, 1.0634375), (85, 0.86152)])
def test_tempco_factor_known_answers(temperature, factor):
    assert extract.tempco_factor(temperature) == pytest.approx(factor, rel=1e-6)


def test_weak_pair_cannot_be_trimmed():
    pair = extract.EkvParameters(1.17, 1e-9, 0.41, 1e-9, 0.0)
    with pytest.raises(extract.FitError, match="cannot reach"):
        extract.trim_need(pair, UT, 2e-12, 1.0, 27.0)


# Garbled sweeps

@pytest.mark.parametrize("case, message", [
    ("ekv_nan.dat", "NaN"),
    ("ekv_unordered_gate.dat", "not strictly increasing"),
    ("ekv_falling_current.dat", "falls at"),
    ("ekv_truncated.dat", "fields"),
    ("ekv_missing_column.dat", "no column 'id'"),
    ("ekv_empty.dat", "empty"),
    ("ekv_short.dat", "at least"),
    ("ekv_wrong_sign.dat", "wrong sign"),
    ("ekv_absent.dat", "no such sweep file"),
])
def test_garbled_sweep_is_refused(case, message):
    with pytest.raises(extract.SweepError, match=message):
        vgs, current = extract.read_sweep(CASES / case)
        extract.extract(vgs, current, 1.0, 1.0, UT)


def test_too_few_weak_inversion_points():
    vgs, current = extract.read_sweep(CASES / "ekv_few_weak.dat")
    with pytest.raises(extract.FitError, match="too few weak-inversion points"):
        extract.extract(vgs, current, 1.0, 1.0, UT)


def test_sweep_without_strong_inversion():
    vgs, current = extract.read_sweep(CASES / "ekv_no_strong.dat")
    with pytest.raises(extract.FitError):
        extract.extract(vgs, current, 1.0, 1.0, UT)


def test_arrays_of_unequal_length():
    with pytest.raises(extract.SweepError, match="shape"):
        extract.check_sweep(np.linspace(0, 1, 50), np.ones(49))


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(extract.SimulationError, match="no model library"):
        extract.write_deck(extract.DEVICES["pfet_01v8"], "tt", tmp_path)


def test_main_reports_failure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.setattr(extract, "REPOSITORY", tmp_path)
    assert extract.main(["--corner", "tt"]) == 1
    assert "no model library" in capsys.readouterr().err


# Drawn sizes

def drawn_size(instance):
    text = (REPOSITORY / "cells" / "leak_ota.sch").read_text()
    match = re.search(r"\{name=" + instance + r" ([^}]*)\}", text)
    assert match, f"{instance} not in leak_ota.sch"
    fields = dict(item.split("=", 1) for item in match.group(1).split())
    return float(fields["W"]), float(fields["L"])


@pytest.mark.parametrize("instances, width, length", [
    (("M1", "M2"), extract.PAIR_W, extract.PAIR_L),
    (("M3", "M4"), extract.LOAD_W, extract.LOAD_L),
])
def test_extraction_sizes_match_schematic(instances, width, length):
    for instance in instances:
        assert drawn_size(instance) == (width, length)


def resistor_lengths():
    text = (REPOSITORY / "cells" / "leak_ota.sch").read_text()
    found = re.findall(r"res_xhigh_po_0p69\.sym\} .*?\{name=(R\d+) L=([0-9.]+)", text)
    return {name: float(length) for name, length in found}


# Each side is a fixed part (R1 R2, R3 R4) and five segments (R5 to R10, R11 to R16,
# from bit 4 down, bit 4 as two strips). The untrimmed code 19 leaves bits 3 and 2 low,
# so R7 and R8 on one side and R13 and R14 on the other stay in series; the on
# switches add a few kOhm, inside the tolerance.
def test_degeneration_matches_schematic():
    lengths = resistor_lengths()
    assert len(lengths) == 16
    per_um = 3.155e3  # kOhm per um at 0.69 um wide, the kit's nominal (one 0.69 x 45 body at tt)
    sides = (("R1", "R2", "R7", "R8"), ("R3", "R4", "R13", "R14"))
    for side in sides:
        assert per_um * sum(lengths[name] for name in side) == pytest.approx(extract.DEGENERATION_R, rel=0.03)


def test_trim_segments_are_equal_on_both_sides():
    lengths = resistor_lengths()
    assert [lengths[f"R{k}"] for k in range(5, 11)] == [lengths[f"R{k}"] for k in range(11, 17)]
    assert lengths["R1"] == lengths["R2"] == lengths["R3"] == lengths["R4"]
