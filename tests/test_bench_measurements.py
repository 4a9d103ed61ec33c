"""Tests of the system benches' measurements, run on ideal stand-ins with known answers."""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
BENCHES = REPOSITORY / "benches"
CASES = REPOSITORY / "tests" / "cases"

# Same interpreter settings as the sign-off runs
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")


@dataclass
class Run:
    returncode: int
    log: str
    figures: dict = field(default_factory=dict)

    def values(self, name):
        return self.figures.get(name, [])

    def numbers(self, name):
        numbers = []
        for text in self.values(name):
            try:
                number = float(text)
            except ValueError:
                continue
            if math.isfinite(number):
                numbers.append(number)
        return numbers

    @property
    def errors(self):
        return [line for line in self.log.splitlines() if line.lstrip().lower().startswith("error")]


def run_deck(folder, bench, standin, params, cells=(), cosim=None):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the bench measurements cannot be checked"

    # shared bench includes, with $ROOT set to the run folder as the sign-off runs do
    (folder / "benches").mkdir()
    (folder / "netlist").mkdir()
    for include in BENCHES.glob("*.spice"):
        text = include.read_text().replace("$ROOT", str(folder))
        (folder / "benches" / include.name).write_text(text)
    if standin:
        shutil.copy(CASES / standin, folder / "netlist" / "lif_neuron.spice")
    library = [(CASES / "standin_buffer.spice").read_text()]
    library += [(CASES / name).read_text() for name in cells]
    (folder / "cells.spice").write_text("\n".join(library))
    (folder / ".spiceinit").write_text(SPICEINIT)
    if cosim:
        (folder / "build" / "cosim").mkdir(parents=True)
        (folder / "build" / "cosim" / cosim.name).symlink_to(cosim)

    # the deck as in benches/, with the corner's supply and the stand-in's parameters after its title
    title, *body = (BENCHES / bench).read_text().replace("$ROOT", str(folder)).splitlines()
    header = [".param vdd=1.8"]
    header += [f".param {name}={value}" for name, value in params.items()]
    header += [".include cells.spice"]
    deck = folder / "run.sp"
    deck.write_text("\n".join([title, *header, *body]) + "\n")

    done = subprocess.run(
        [ngspice, "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=60
    )
    run = Run(done.returncode, done.stdout + done.stderr)
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            run.figures.setdefault(match.group(1), []).append(match.group(2))
    return run


def assert_clean(run, *names):
    assert run.returncode == 0, run.log
    assert not run.errors, run.log
    for name in names:
        assert run.numbers(name) and len(run.numbers(name)) == len(run.values(name)), run.log


def assert_refused(run, name):
    """The deck must stop, print an error, or print no number under this name."""
    refused = run.returncode != 0 or run.errors or not run.numbers(name)
    assert refused, f"{name} was printed as {run.values(name)}\n{run.log}"


# Leak time constant

FOLLOWER = {"rest_offset": 0, "tau_rise": "1u", "tau_fall": "1.5u", "spike_level": 0}


def test_leak_prints_rise_then_fall_time_constant(tmp_path):
    run = run_deck(tmp_path, "leak.sp", "standin_follower.spice", FOLLOWER)
    assert_clean(run, "tau_us")
    assert run.numbers("tau_us") == pytest.approx([1.0, 1.5], rel=0.015)


def test_leak_time_constants_in_the_other_order(tmp_path):
    params = dict(FOLLOWER, tau_rise="1.6u", tau_fall="0.6u")
    run = run_deck(tmp_path, "leak.sp", "standin_follower.spice", params)
    assert_clean(run, "tau_us")
    assert run.numbers("tau_us") == pytest.approx([1.6, 0.6], rel=0.015)


def test_leak_refuses_a_rest_away_from_eleak(tmp_path):
    params = dict(FOLLOWER, rest_offset=0.1)
    run = run_deck(tmp_path, "leak.sp", "standin_follower.spice", params)
    assert run.returncode != 0
    assert_refused(run, "tau_us")


def test_leak_refuses_a_spike_at_rest(tmp_path):
    params = dict(FOLLOWER, spike_level=1.8)
    run = run_deck(tmp_path, "leak.sp", "standin_follower.spice", params)
    assert run.returncode != 0
    assert_refused(run, "tau_us")


# Resting offset

@pytest.mark.parametrize("offset_mv", [7.0, -7.0])
def test_rest_offset_keeps_its_sign(tmp_path, offset_mv):
    params = dict(FOLLOWER, rest_offset=offset_mv / 1e3)
    run = run_deck(tmp_path, "rest.sp", "standin_follower.spice", params)
    assert_clean(run, "offset_mv")
    assert run.numbers("offset_mv") == pytest.approx([offset_mv], abs=0.05)


def test_rest_refuses_a_firing_neuron(tmp_path):
    params = dict(FOLLOWER, spike_level=1.8)
    run = run_deck(tmp_path, "rest.sp", "standin_follower.spice", params)
    assert run.returncode != 0
    assert_refused(run, "offset_mv")


# Supply ripple

RIPPLE = {
    "rest_offset": 0,
    "coupling_up": 0.02,
    "coupling_down": 0.005,
    "c_coupling": "5f",
    "spike_level": 0,
}


def rejection_db(deviation):
    return 20 * math.log10(0.1 / deviation)


def test_ripple_reads_the_coupling_capacitance(tmp_path):
    run = run_deck(tmp_path, "ripple.sp", "standin_ripple.spice", RIPPLE)
    assert_clean(run, "c_par_ff", "rejection_db")
    assert run.numbers("c_par_ff") == pytest.approx([5.0], rel=0.01)


def test_ripple_coupling_capacitance_scales(tmp_path):
    params = dict(RIPPLE, c_coupling="12f")
    run = run_deck(tmp_path, "ripple.sp", "standin_ripple.spice", params)
    assert_clean(run, "c_par_ff")
    assert run.numbers("c_par_ff") == pytest.approx([12.0], rel=0.01)


# A 2 mV rise above rest and a 0.5 mV fall below it, in both orders, must read
# as 2 mV of deviation at every frequency.
@pytest.mark.parametrize("up, down", [(0.02, 0.005), (0.005, 0.02)])
def test_ripple_takes_the_larger_deviation(tmp_path, up, down):
    params = dict(RIPPLE, coupling_up=up, coupling_down=down)
    run = run_deck(tmp_path, "ripple.sp", "standin_ripple.spice", params)
    assert_clean(run, "rejection_db")
    assert run.numbers("rejection_db") == pytest.approx([rejection_db(2e-3)] * 11, abs=0.1)


def test_ripple_refuses_a_rest_away_from_eleak(tmp_path):
    params = dict(RIPPLE, rest_offset=0.1)
    run = run_deck(tmp_path, "ripple.sp", "standin_ripple.spice", params)
    assert run.returncode != 0
    assert_refused(run, "c_par_ff")
    assert_refused(run, "rejection_db")


def test_ripple_refuses_a_firing_neuron(tmp_path):
    params = dict(RIPPLE, spike_level=1.8)
    run = run_deck(tmp_path, "ripple.sp", "standin_ripple.spice", params)
    assert run.returncode != 0
    assert_refused(run, "rejection_db")


# Whole neuron: rate, refractory period and supply current

PULSES = {
    "rest_offset": 0.004,
    "rest_current": "3u",
    "firing_current": "1u",
    "spike_high": 1.8,
    "spike_start": "7u",
    "spike_width": "200n",
    "spike_period": "500n",
}

# Rinput's 1 GOhm at 0.9 V, carried by the stand-in mirror's diode and copy
MIRROR_LEAK_UA = 2 * 0.9 / 1e9 * 1e6


def test_neuron_figures(tmp_path):
    run = run_deck(tmp_path, "neuron.sp", "standin_pulses.spice", PULSES)
    assert_clean(run, "rest_offset_mv", "rate_mhz", "refractory_us", "supply_ua")
    assert run.numbers("rest_offset_mv") == pytest.approx([4.0], abs=0.05)
    assert run.numbers("rate_mhz") == pytest.approx([2.0], rel=0.002)

    # the width at half supply includes half of each 1 ns edge
    assert run.numbers("refractory_us") == pytest.approx([0.201], abs=0.002)

    # firing draws 1 uA for the fraction of each period that spike is high
    duty = 201 / 500
    expected = [3.0 + MIRROR_LEAK_UA, 3.0 + duty * 1.0 + MIRROR_LEAK_UA]
    assert run.numbers("supply_ua") == pytest.approx(expected, abs=0.005)


def test_neuron_rate_follows_the_period(tmp_path):
    params = dict(PULSES, spike_period="1.25u", spike_width="300n")
    run = run_deck(tmp_path, "neuron.sp", "standin_pulses.spice", params)
    assert_clean(run, "rate_mhz", "refractory_us")
    assert run.numbers("rate_mhz") == pytest.approx([0.8], rel=0.002)
    assert run.numbers("refractory_us") == pytest.approx([0.301], abs=0.002)


def test_neuron_prints_no_rate_without_spikes(tmp_path):
    params = dict(PULSES, spike_start="1")
    run = run_deck(tmp_path, "neuron.sp", "standin_pulses.spice", params)
    assert_refused(run, "rate_mhz")
    assert_refused(run, "refractory_us")


def test_neuron_refuses_a_spike_at_rest(tmp_path):
    params = dict(PULSES, spike_start="2u", spike_width="40u", spike_period="50u")
    run = run_deck(tmp_path, "neuron.sp", "standin_pulses.spice", params)
    assert run.returncode != 0
    assert_refused(run, "rate_mhz")


# Rate shift under ripple

# The stand-in's period reads the deck's own ripple_amplitude, so the rippled
# run fires 1.2 times as fast as the quiet one.
RATE = dict(PULSES, spike_start="2.2u", spike_width="200n", spike_period="'1u / (1 + 2 * ripple_amplitude)'")


def test_ripple_rate_shift_has_its_sign(tmp_path):
    run = run_deck(tmp_path, "ripple_rate.sp", "standin_pulses.spice", RATE)
    assert_clean(run, "shift_pct")
    assert run.numbers("shift_pct") == pytest.approx([20.0], abs=0.1)


def test_ripple_rate_shift_when_slower(tmp_path):
    params = dict(RATE, spike_period="'1u * (1 + 2.5 * ripple_amplitude)'")
    run = run_deck(tmp_path, "ripple_rate.sp", "standin_pulses.spice", params)
    assert_clean(run, "shift_pct")
    assert run.numbers("shift_pct") == pytest.approx([(1 / 1.25 - 1) * 100], abs=0.1)


def test_ripple_rate_prints_no_shift_without_spikes(tmp_path):
    params = dict(RATE, spike_start="1")
    run = run_deck(tmp_path, "ripple_rate.sp", "standin_pulses.spice", params)
    assert_refused(run, "shift_pct")


# Reset hold

HOLD = {
    "spike_high": 1.8,
    "spike_start": "2.5u",
    "spike_width": "400n",
    "spike_period": "1u",
    "stuck_after": 1,
    "pull_level": 0.03,
    "early_level": 0.003,
    "late_level": 0.006,
}


# The 30 mV pull-down transient sits in the first half of the hold and must not count.
@pytest.mark.parametrize("early, late", [(0.003, 0.006), (0.006, 0.003)])
def test_reset_hold_takes_the_peak_of_the_late_half(tmp_path, early, late):
    params = dict(HOLD, early_level=early, late_level=late)
    run = run_deck(tmp_path, "reset_hold.sp", "standin_hold.spice", params)
    assert_clean(run, "hold_error_mv")
    assert run.numbers("hold_error_mv") == pytest.approx([6.0], abs=0.05)


def test_reset_hold_prints_nothing_without_spikes(tmp_path):
    params = dict(HOLD, spike_start="1")
    run = run_deck(tmp_path, "reset_hold.sp", "standin_hold.spice", params)
    assert_refused(run, "hold_error_mv")


def test_reset_hold_refuses_a_stuck_spike(tmp_path):
    params = dict(HOLD, stuck_after="4.6u")
    run = run_deck(tmp_path, "reset_hold.sp", "standin_hold.spice", params)
    assert_refused(run, "hold_error_mv")


# Leak loop phase margin

def loop_answer(transconductance, capacitance, pole_frequency):
    """Unity-gain frequency and phase margin of Gm / (s C (1 + s / wp))."""
    integrator = transconductance / (2 * math.pi * capacitance)
    square = pole_frequency**2 / 2 * (-1 + math.sqrt(1 + 4 * integrator**2 / pole_frequency**2))
    unity = math.sqrt(square)
    return unity, 90 - math.degrees(math.atan(unity / pole_frequency))


LOOP = {
    "transconductance": 2 * math.pi * 100e3 * 1e-12,
    "membrane_capacitance": "1p",
    "pole_frequency": 200e3,
    "input_offset": 0,
    "trim_gain": 0.5,
}


# The margin at the untrimmed code comes first, then the one at the code of highest Gm
@pytest.mark.parametrize("pole_frequency", [200e3, 50e3])
def test_loop_phase_margin(tmp_path, pole_frequency):
    params = dict(LOOP, pole_frequency=pole_frequency)
    run = run_deck(tmp_path, "loop.sp", None, params, cells=["standin_loop_blocks.spice"])
    assert_clean(run, "phase_margin_deg", "unity_gain_khz", "unity_gain_top_khz")
    unity, margin = loop_answer(LOOP["transconductance"], 1e-12, pole_frequency)
    unity_top, margin_top = loop_answer(1.5 * LOOP["transconductance"], 1e-12, pole_frequency)
    assert run.numbers("phase_margin_deg") == pytest.approx([margin, margin_top], abs=0.5)
    assert run.numbers("unity_gain_khz") == pytest.approx([unity / 1e3], rel=0.01)
    assert run.numbers("unity_gain_top_khz") == pytest.approx([unity_top / 1e3], rel=0.01)


def test_loop_refuses_a_rest_away_from_eleak(tmp_path):
    params = dict(LOOP, input_offset=0.1)
    run = run_deck(tmp_path, "loop.sp", None, params, cells=["standin_loop_blocks.spice"])
    assert run.returncode != 0
    assert_refused(run, "phase_margin_deg")


def test_loop_prints_no_margin_below_unity_gain(tmp_path):
    params = dict(LOOP, transconductance=1e-9)
    run = run_deck(tmp_path, "loop.sp", None, params, cells=["standin_loop_blocks.spice"])
    assert_refused(run, "phase_margin_deg")


# Test mode spike count

@pytest.fixture(scope="module")
def sequencer_library(tmp_path_factory):
    """The sequencer's d_cosim library, built by the project's own make rule in a scratch copy."""
    make = shutil.which("make")
    assert make, "make is not on PATH, so the d_cosim library for the testmode bench cannot be built"
    folder = tmp_path_factory.mktemp("rtl_build")
    shutil.copy(REPOSITORY / "Makefile", folder / "Makefile")
    shutil.copytree(REPOSITORY / "rtl", folder / "rtl")
    done = subprocess.run(
        [make, "rtl"], cwd=folder, capture_output=True, text=True, timeout=300
    )
    library = folder / "build" / "cosim" / "test_sequencer_cosim.so"
    assert done.returncode == 0 and library.is_file(), done.stdout + done.stderr
    return library


COUNTER = {"spike_high": 1.8, "spike_start": "100n", "spike_width": "300n", "spike_period": "800n"}


# Every spike edge sits half a clock period from the sampling edges. The window
# holds 256 clocks, so a 200 ns train gives exactly 128, and the 300 ns train
# gives 86 at this phase (85 or 86 depending on the phase).
@pytest.mark.parametrize(
    "width, period, count", [("300n", "800n", 32), ("100n", "300n", 86), ("100n", "200n", 128)]
)
def test_testmode_counts_spikes_in_the_window(tmp_path, sequencer_library, width, period, count):
    params = dict(COUNTER, spike_width=width, spike_period=period)
    run = run_deck(tmp_path, "testmode.sp", "standin_counter.spice", params, cosim=sequencer_library)
    assert_clean(run, "window_us", "count")
    assert run.numbers("window_us") == pytest.approx([25.6], abs=0.01)
    assert run.numbers("count") == [count]


def test_testmode_counts_nothing_without_spikes(tmp_path, sequencer_library):
    params = dict(COUNTER, spike_start="1")
    run = run_deck(tmp_path, "testmode.sp", "standin_counter.spice", params, cosim=sequencer_library)
    assert_clean(run, "count")
    assert run.numbers("count") == [0]


def test_testmode_prints_no_count_without_the_sequencer(tmp_path):
    run = run_deck(tmp_path, "testmode.sp", "standin_counter.spice", COUNTER)
    assert_refused(run, "window_us")
    assert_refused(run, "count")
