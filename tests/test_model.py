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
import trim  # noqa: E402
from model_bench import BenchError  # noqa: E402

UNTRIMMED = trim.untrimmed_code()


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
    dv, current = model_bench.leak_sweep(simulator, UNTRIMMED)
    assert -model_bench.slope_at_zero(dv, current, model_bench.GM_WINDOW) == pytest.approx(2e-6, rel=1e-3)
    # the 1 GOhm on iin draws 1 nA from the pin held at 1 V, which the mirror puts on vmem
    assert model_bench.zero_crossing(dv, current) == pytest.approx(1e-9 / 2e-6, rel=0.01)


def test_rc_decay_gives_its_tau(simulator):
    taus = model_bench.leak_tau(simulator, UNTRIMMED)
    assert taus == pytest.approx([1.0, 1.0], rel=0.01)


def test_test_source_and_mirror(simulator):
    test_current, gain = model_bench.test_source(simulator, UNTRIMMED)
    assert test_current == pytest.approx(2e-6, rel=1e-3)
    assert gain == pytest.approx(1.0, rel=1e-3)


def test_trip_point_of_an_ideal_comparator(simulator):
    assert model_bench.comparator_trip(simulator, UNTRIMMED) == pytest.approx(1.2, abs=1e-3)


def test_delay_of_an_ideal_comparator_is_the_one_shot_edge(simulator):
    delay = model_bench.comparator_delay(simulator, UNTRIMMED, 1.2, 0.25e6)
    assert 0 < delay < 5e-9


def test_refractory_of_the_stand_in_one_shot(simulator):
    width, held = model_bench.refractory(simulator, UNTRIMMED)
    assert width == pytest.approx(0.5e-6, rel=0.01)
    # 1 kOhm to V_reset against 2 uS pulling towards E_leak
    assert held == pytest.approx(0.8 + 1e3 * 2e-6 * 0.1, abs=1e-4)


def test_rate_deck_fires_on_a_step_and_on_a_ramp(simulator):
    step = model_bench.transistor_spikes(simulator, UNTRIMMED, "step", 0.0, 2e-6, 2e-6, 10e-9, 10e-6)
    assert len(step) >= 6 and step[0] > 2e-6
    # 0.6 uA puts the RC target exactly on the trip point, so the ramp fires just above it
    ramp = model_bench.transistor_spikes(simulator, UNTRIMMED, "ramp", 0.2e-6, 1.0e-6, 2e-6, 40e-6, 42e-6)
    first = model_bench.first_edge(ramp, 2e-6, "spike")
    assert 0.6e-6 < 0.2e-6 + 0.02 * (first - 2e-6) < 0.7e-6


# Decks: filling in, the tile and the trim code

DECKS = sorted(path.name for path in (REPOSITORY / "benches").glob("model_*.sp"))


def test_every_model_deck_is_there():
    assert DECKS == ["model_delay.sp", "model_rate.sp", "model_refractory.sp", "model_sweep.sp",
                     "model_test.sp", "model_trip.sp"]


@pytest.mark.parametrize("deck, whole", [
    ("model_sweep.sp", True), ("model_delay.sp", True), ("model_rate.sp", True),
    ("model_test.sp", False), ("model_trip.sp", False), ("model_refractory.sp", False),
])
def test_whole_neuron_decks_place_lif_neuron_and_no_leaf(deck, whole):
    lines = [line.split() for line in (REPOSITORY / "benches" / deck).read_text().splitlines()]
    cells = {words[-1] for words in lines if words and words[0].lower().startswith("x")}
    assert ("lif_neuron" in cells) == whole
    leaves = {"bias_mirror", "leak_ota", "membrane", "threshold_comparator", "refractory_oneshot"}
    assert not (cells & leaves) if whole else cells & leaves
    includes = [words[1] for words in lines if words and words[0].lower() == ".include"]
    assert "benches/references.spice" in includes
    assert ("netlist/lif_neuron.spice" in includes) == whole


def fill(deck, settings=None, tile=False):
    text = (REPOSITORY / "benches" / deck).read_text()
    return model_bench.fill_deck(text, "/corner/header.spice", 1.62, "/corner/cells.spice",
                                 "/run/references_code7.spice", settings or {}, tile).splitlines()


def test_filling_puts_the_corner_first_and_roots_the_includes():
    lines = fill("model_delay.sp", {"e_leak_level": 0.9, "trip_level": 1.19, "ramp_slope": 2.6e5})
    assert lines[0].startswith("* model_delay:")
    assert lines[1:4] == [".include /corner/header.spice", ".param vdd=1.62", ".include /corner/cells.spice"]
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes[2:] == [str(REPOSITORY / "netlist" / "lif_neuron.spice"), "/run/references_code7.spice"]
    assert ".param trip_level = 1.19" in lines
    assert ".param ramp_slope = 260000" in lines


def test_filling_adds_and_drops_nothing_else():
    original = (REPOSITORY / "benches" / "model_rate.sp").read_text().splitlines()
    lines = fill("model_rate.sp", {"input_level": 4e-6})
    assert len(lines) == len(original) + 3
    changed = [(old, new) for old, new in zip(original[1:], lines[4:]) if old != new]
    assert [old for old, _ in changed] == [".include netlist/lif_neuron.spice", ".include benches/references.spice",
                                           ".param input_level = 2u"]


def test_tile_leaves_out_the_top_of_the_leaves():
    lines = fill("model_sweep.sp", tile=True)
    assert not any("lif_neuron.spice" in line for line in lines)
    assert "/run/references_code7.spice" in " ".join(lines)


@pytest.mark.parametrize("settings", [{"no_such_setting": 1.0}, {"e_leak_level": 0.9, "sweep_width": 0.1}])
def test_filling_refuses_an_unknown_setting(settings):
    with pytest.raises(BenchError):
        fill("model_sweep.sp", settings)


def test_a_setting_given_twice_in_a_deck_is_refused():
    text = "* deck\n.param level = 1\n.param level = 2\n.end\n"
    with pytest.raises(BenchError):
        model_bench.fill_deck(text, "h", 1.8, "n", "r", {"level": 3}, False)


def test_a_deck_without_title_is_refused():
    with pytest.raises(BenchError):
        model_bench.fill_deck(".param level = 1\n.end\n", "h", 1.8, "n", "r", {}, False)


def test_the_tile_in_the_netlist_is_simulated(tmp_path):
    need("ngspice")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "model_standin_cells.spice").read_text()
                       + (CASES / "model_standin_tile.spice").read_text())
    header = tmp_path / "header.spice"
    header.write_text("* no kit\n")
    simulator = model_bench.Simulator(tmp_path, header, netlist, 1.8)
    assert simulator.tile
    dv, current = model_bench.leak_sweep(simulator, UNTRIMMED)
    assert -model_bench.slope_at_zero(dv, current, model_bench.GM_WINDOW) == pytest.approx(3e-6, rel=1e-3)
    # ngspice keeps the first of two definitions with only a warning, so the deck itself is checked too
    assert "lif_neuron.spice" not in (tmp_path / "sweep.sp").read_text()


def test_leaves_alone_are_no_tile(simulator):
    assert not simulator.tile


def test_the_code_is_set_in_the_references_only(simulator):
    path = simulator.references(11)
    assert trim.untrimmed_code(path.read_text()) == 11
    original = (REPOSITORY / "benches" / "references.spice").read_text().splitlines()
    changed = [line for line in path.read_text().splitlines() if line not in original]
    assert changed == [".param leak_trim_code = 11"]


def test_the_code_reaches_the_sweep_and_the_leak_bench(simulator):
    # the stand-in's Gm is in proportion to the code, so code 11 gives 11/19 of the untrimmed Gm
    dv, current = model_bench.leak_sweep(simulator, 11, "sweep_11")
    assert -model_bench.slope_at_zero(dv, current, model_bench.GM_WINDOW) == pytest.approx(2e-6 * 11 / 19, rel=1e-3)
    assert model_bench.leak_tau(simulator, 11, "tau_11") == pytest.approx([19 / 11, 19 / 11], rel=0.01)
    for name in ("sweep_11", "tau_11"):
        assert ".include references_code11.spice" in (simulator.folder / f"{name}.sp").read_text().replace(
            str(simulator.folder) + "/", "")


def test_blocks_at_a_code_record_it(simulator):
    blocks = model_bench.Blocks(simulator, 11, 2e-6, 1.0, 1.2, "_trimmed")
    assert blocks.gm == pytest.approx(2e-6 * 11 / 19, rel=1e-3)
    assert blocks.capacitance == pytest.approx(2e-12, rel=0.01)
    path = simulator.folder / "model_parameters_trimmed.txt"
    blocks.write(path, "test")
    assert "trim_code 11" in path.read_text().splitlines()
    for name in ("sweep", "tau", "delay", "refractory"):
        assert (simulator.folder / f"{name}_trimmed.sp").exists()


def test_model_follows_the_stand_in_at_a_trimmed_code(simulator):
    need("iverilog")
    blocks = model_bench.Blocks(simulator, 11, 2e-6, 1.0, 1.2, "_trimmed")
    blocks.write(simulator.folder / "model_parameters_trimmed.txt", "test")
    model = model_bench.Model(simulator.folder, "model_parameters_trimmed.txt")
    transistor, predicted = model_bench.step_rate(simulator, model, 11, 2e-6, "rate_11")
    assert predicted == pytest.approx(transistor, rel=0.01)
    # 1 uS moves the RC target to 2.9 V at 2 uA
    charge = 2e-12 / 1e-6 * math.log((2.9 - 0.8) / (2.9 - 1.2))
    assert transistor == pytest.approx(1.0 / (charge + 0.5e-6), rel=0.02)


# The model against its closed form

def write_linear_model(folder, capacitance, gm, t_refractory, t_delay=0.0):
    parameters = {
        "trim_code": UNTRIMMED, "capacitance": capacitance, "e_leak": 0.9, "mirror_gain": 1.0, "i_test": 2e-6,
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


@pytest.mark.parametrize("code", ["", "31.5", "32", "-1"])
def test_model_refuses_a_missing_or_impossible_code(tmp_path, code):
    need("iverilog")
    write_linear_model(tmp_path, 2e-12, 2e-6, 0.5e-6)
    path = tmp_path / "model_parameters.txt"
    lines = [line for line in path.read_text().splitlines(True) if not line.startswith("trim_code")]
    if code:
        lines.insert(1, f"trim_code {code}\n")
    path.write_text("".join(lines))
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


def environment(monkeypatch, folder, header, netlist):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


def test_bench_exits_nonzero_when_ngspice_fails(tmp_path, monkeypatch, capsys):
    need("ngspice")
    environment(monkeypatch, tmp_path, tmp_path / "missing_header.spice", CASES / "model_standin_cells.spice")
    assert model_bench.main() == 1
    assert "rate_error_pct" not in capsys.readouterr().out


def test_whole_bench_on_the_stand_ins(tmp_path, monkeypatch, capsys):
    need("ngspice")
    need("iverilog")
    header = tmp_path / "header.spice"
    header.write_text("* no kit\n")
    environment(monkeypatch, tmp_path, header, CASES / "model_standin_cells.spice")

    # The stand-ins have no xhigh_po resistors to put the coefficient on, so the
    # search is replaced by one that picks code 11 in its own folder.
    searched = []

    def search(folder, header, vdd, temperature):
        searched.append((Path(folder), vdd, temperature))
        return 1.0, {11: (1.0, 1.0)}, 11

    monkeypatch.setattr(trim, "search", search)
    assert model_bench.main() == 0
    out = capsys.readouterr().out
    assert searched == [(tmp_path / "trim", 1.8, 27.0)]

    assert len(model_bench.figures(out, "rate_error_pct", 3)) == 3
    assert model_bench.figures(out, "trim_code", 1) == [11]
    assert model_bench.figures(out, "gm_us", 1)[0] == pytest.approx(2.0, rel=1e-3)
    assert model_bench.figures(out, "gm_trimmed_us", 1)[0] == pytest.approx(2.0 * 11 / 19, rel=1e-3)
    assert model_bench.figures(out, "tau_trimmed_us", 2) == pytest.approx([19 / 11, 19 / 11], rel=0.01)
    for error in model_bench.figures(out, "rate_error_trimmed_pct", 3):
        assert abs(error) < 1.0
    assert "trim_code 19" in (tmp_path / "model_parameters.txt").read_text().splitlines()
    assert "trim_code 11" in (tmp_path / "model_parameters_trimmed.txt").read_text().splitlines()
    for name in ("sweep", "sweep_trimmed", "trip", "rate_0", "rate_trimmed_0", "ramp"):
        assert len(model_bench.read_columns(tmp_path / f"{name}.dat", 2)) > 10


def test_the_untrimmed_code_reuses_its_own_runs(tmp_path, monkeypatch, capsys):
    need("ngspice")
    need("iverilog")
    header = tmp_path / "header.spice"
    header.write_text("* no kit\n")
    environment(monkeypatch, tmp_path, header, CASES / "model_standin_cells.spice")
    monkeypatch.setattr(trim, "search", lambda folder, header, vdd, temperature: (1.0, {19: (1.0, 1.0)}, 19))
    assert model_bench.main() == 0
    out = capsys.readouterr().out

    assert model_bench.figures(out, "trim_code", 1) == [19]
    assert model_bench.figures(out, "rate_error_trimmed_pct", 3) == model_bench.figures(out, "rate_error_pct", 3)
    assert model_bench.figures(out, "gm_trimmed_us", 1) == model_bench.figures(out, "gm_us", 1)
    assert "trim_code 19" in (tmp_path / "model_parameters_trimmed.txt").read_text().splitlines()
    assert not (tmp_path / "sweep_trimmed.sp").exists()
    assert not (tmp_path / "rate_trimmed_0.sp").exists()


def test_bench_exits_nonzero_when_the_search_fails(tmp_path, monkeypatch, capsys):
    need("ngspice")
    need("iverilog")
    header = tmp_path / "header.spice"
    header.write_text("* no kit\n")
    environment(monkeypatch, tmp_path, header, CASES / "model_standin_cells.spice")

    def search(folder, header, vdd, temperature):
        raise RuntimeError("ngspice exit 1")

    # a spike every microsecond in place of the model, which this test does not judge
    class Train:
        def __init__(self, folder, parameters="model_parameters.txt"):
            pass

        def spikes(self, stop, current=0.0, slope=0.0, delay=0.0):
            return [delay + 1e-6 * (index + 1) for index in range(int((stop - delay) / 1e-6))]

    monkeypatch.setattr(trim, "search", search)
    monkeypatch.setattr(model_bench, "Model", Train)
    assert model_bench.main() == 1
    out = capsys.readouterr().out
    assert "trim search" in out
    assert "rate_error_trimmed_pct" not in out
