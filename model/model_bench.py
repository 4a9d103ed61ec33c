"""Model bench: parameters from block benches, then the model against the transistor neuron."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Inputs of the comparison, in A
RATE_INPUTS = (1e-6, 2e-6, 4e-6)
LOW_INPUT = 0.6e-6

# Input ramp for the rheobase, slow against the 1 us membrane
RAMP_START = 0.2e-6
RAMP_SLOPE = 0.01e-6 / 1e-6
RAMP_DELAY = 2e-6
RAMP_STOP = 62e-6

# The input starts after the neuron has settled at rest
INPUT_DELAY = 2e-6

# Simulated time per input, long enough for six or more intervals
def run_time(current):
    return 32e-6 if current < 1e-6 else 16e-6


# Leak sweep of vmem about E_leak, in V
SWEEP_LOW = -0.6
SWEEP_HIGH = 0.5
SWEEP_STEP = 0.005
GM_WINDOW = 0.025

E_LEAK = 0.9
TEST_LEVEL = 1.0

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# Output parsing

def figures(text, name, count=None):
    """Every value printed as 'name = value', each a finite number."""
    values = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"{name} is not a number: {line.strip()}")
            if not math.isfinite(value):
                raise BenchError(f"{name} is not finite: {line.strip()}")
            values.append(value)
    if count is not None and len(values) != count:
        raise BenchError(f"expected {count} values of {name}, found {len(values)}")
    return values


def read_columns(path, columns):
    """Rows of a wrdata file as tuples of floats, every row complete."""
    rows = []
    text = Path(path).read_text()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise BenchError(f"{path}: line {number} has {len(words)} columns, not {columns}")
        try:
            row = tuple(float(word) for word in words)
        except ValueError:
            raise BenchError(f"{path}: line {number} is not numeric")
        if not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path}: line {number} is not finite")
        rows.append(row)
    if not rows:
        raise BenchError(f"{path}: no data")
    return rows


# Waveform measurements

def rising_edges(times, values, level):
    """Times where values rise through level, interpolated between samples."""
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            fraction = (level - before) / (after - before)
            edges.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return edges


def rate(edges, start):
    """Mean rate over the intervals after the first spike that follows start."""
    edges = [edge for edge in edges if edge > start]
    if len(edges) < 4:
        raise BenchError(f"{len(edges)} spikes after the input started, 4 or more needed")
    return (len(edges) - 2) / (edges[-1] - edges[1])


def slope_at_zero(dv, current, window):
    """Least-squares slope of current against dv within +-window."""
    points = [(x, y) for x, y in zip(dv, current) if abs(x) <= window + 1e-12]
    if len(points) < 3:
        raise BenchError(f"{len(points)} sweep points within {window} V of E_leak")
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    return sum((x - mean_x) * (y - mean_y) for x, y in points) / spread


def zero_crossing(dv, current):
    """The dv where the current into vmem changes sign from positive to negative."""
    for index in range(1, len(dv)):
        if current[index - 1] > 0 >= current[index]:
            fraction = current[index - 1] / (current[index - 1] - current[index])
            return dv[index - 1] + fraction * (dv[index] - dv[index - 1])
    raise BenchError("the current into vmem never falls through zero")


def first_edge(edges, start, what):
    """The first edge after start."""
    for edge in edges:
        if edge > start:
            return edge
    raise BenchError(f"no rising edge of {what} after {start:.4g}")


def ramp_current(time):
    return RAMP_START + RAMP_SLOPE * max(0.0, time - RAMP_DELAY)


def tail_current(current):
    """The larger of the two saturated ends of the leak sweep."""
    return max(current[0], -current[-1])


def rate_label(current):
    """Figure-name suffix for an input current, 0.6e-6 giving 0p6ua."""
    return f"{current * 1e6:g}".replace(".", "p") + "ua"


def error_pct(model, transistor):
    return (model - transistor) / transistor * 100.0


# Decks

NEURON_BLOCKS = """\
xbias vdd 0 iref ileak icomp irefr itest bias_mirror
xtrim vdd 0 leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 bench_leak_trim code={leak_trim_code}
xleak vdd 0 ileak e_leak vmem vmem leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 leak_ota
xmembrane vdd 0 iin itest test_en vmem membrane
xcomparator vdd 0 icomp vmem v_thr fire threshold_comparator
xoneshot vdd 0 irefr fire vmem v_reset spike refractory_oneshot
"""

REFERENCES = """\
vdd vdd 0 {vdd}
xreferences 0 iref v_thr v_reset bench_references
xload 0 spike bench_spike_load
veleak eleak_source 0 %(e_leak)g
releak eleak_source e_leak 1k
"""


class Simulator:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        (self.folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    def run(self, name, title, body):
        deck = "\n".join([
            f"* {title}",
            f".include {self.header}",
            f".param vdd={self.vdd}",
            f".include {self.netlist}",
            f".include {ROOT / 'netlist' / 'lif_neuron.spice'}",
            f".include {ROOT / 'benches' / 'references.spice'}",
            body,
            ".end",
        ])
        (self.folder / f"{name}.sp").write_text(deck + "\n")
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                capture_output=True, text=True, timeout=600)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise BenchError(f"{name}: ngspice exit {result.returncode}, see {name}.log")
        return log


def leak_sweep(simulator):
    """Current into vmem from every block against vmem - E_leak, no input.

    V_thr sits near the rail so that the one-shot never holds vmem during the sweep.
    """
    body = (REFERENCES % {"e_leak": E_LEAK}).replace("xreferences 0 iref v_thr v_reset bench_references",
                                                    "xreferences 0 iref v_thr_unused v_reset bench_references\n"
                                                    "vthreshold v_thr 0 {vdd - 0.05}")
    body += f"""
rinput iin 0 1G
rtest test_en 0 1k
vmembrane vmem 0 {E_LEAK}
{NEURON_BLOCKS}
.control
dc vmembrane {E_LEAK + SWEEP_LOW:.4f} {E_LEAK + SWEEP_HIGH:.4f} {SWEEP_STEP}
let into_vmem = i(vmembrane)
wrdata sweep.dat into_vmem
.endc"""
    simulator.run("sweep", "leak sweep of the whole vmem node", body)
    rows = read_columns(simulator.folder / "sweep.dat", 2)
    dv = [row[0] - E_LEAK for row in rows]
    current = [row[1] for row in rows]
    expected = round((SWEEP_HIGH - SWEEP_LOW) / SWEEP_STEP) + 1
    if len(dv) != expected:
        raise BenchError(f"sweep has {len(dv)} points, not {expected}")
    return dv, current


def leak_tau(simulator):
    """tau of the whole neuron from the leak bench, rising and falling."""
    title, *body = (ROOT / "benches" / "leak.sp").read_text().splitlines()
    body = [line for line in body
            if not line.lower().startswith(".include") and line.strip().lower() != ".end"]
    log = simulator.run("tau", "leak time constant of the whole neuron", "\n".join(body))
    return figures(log, "tau_us", 2)


def test_source(simulator):
    """Test current and input mirror gain into vmem held at TEST_LEVEL."""
    body = REFERENCES % {"e_leak": E_LEAK}
    body += f"""
vtest test_en 0 pwl(0 0 1u 0 1.01u {{vdd}} 2u {{vdd}} 2.01u 0)
iinput iin 0 pwl(0 0 3u 0 3.01u 2u)
rinput iin 0 1G
vmembrane vmem 0 {TEST_LEVEL}
xbias vdd 0 iref ileak icomp irefr itest bias_mirror
xmembrane vdd 0 iin itest test_en vmem membrane
.control
tran 5n 4u
meas tran idle avg i(vmembrane) from=0.5u to=1u
meas tran testing avg i(vmembrane) from=1.5u to=2u
meas tran input avg i(vmembrane) from=3.5u to=4u
let test_current = testing - idle
let mirror_gain = (input - idle) / 2u
echo "test_current = $&test_current"
echo "mirror_gain = $&mirror_gain"
.endc"""
    log = simulator.run("test_source", "test current and input mirror gain", body)
    return figures(log, "test_current", 1)[0], figures(log, "mirror_gain", 1)[0]


def comparator_trip(simulator):
    """Comparator trip point against V_thr, from a DC sweep of its input."""
    half = simulator.vdd / 2
    body = REFERENCES % {"e_leak": E_LEAK}
    body += f"""
vmembrane vmem 0 1.2
xbias vdd 0 iref ileak icomp irefr itest bias_mirror
xcomparator vdd 0 icomp vmem v_thr fire threshold_comparator
cfire fire 0 2f
.control
dc vmembrane 1.1 1.3 0.0005
wrdata trip.dat v(fire)
.endc"""
    simulator.run("trip", "comparator trip point", body)
    rows = read_columns(simulator.folder / "trip.dat", 2)
    return first_edge(rising_edges([row[0] for row in rows], [row[1] for row in rows], half), 0.0,
                      "the comparator's output")


def comparator_delay(simulator, v_trip, slope):
    """From vmem crossing the trip point to spike, with vmem ramped at the neuron's slope."""
    half = simulator.vdd / 2
    start = v_trip - 0.1
    ramp_time = 0.2 / slope
    body = REFERENCES % {"e_leak": E_LEAK}
    body += f"""
vramp ramp_source 0 pwl(0 {start:.5f} 1u {start:.5f} {1e-6 + ramp_time:.4e} {start + 0.2:.5f})
rramp ramp_source vmem 1k
rinput iin 0 1G
rtest test_en 0 1k
{NEURON_BLOCKS}
.control
tran 0.5n {1e-6 + ramp_time:.4e}
meas tran crossing when v(vmem)={v_trip:.5f} rise=1 from=1u
meas tran spike_rise when v(spike)={half:.4f} rise=1 from=1u
let delay = spike_rise - crossing
echo "delay = $&delay"
.endc"""
    log = simulator.run("delay", "comparator and one-shot delay at the neuron's slope", body)
    return figures(log, "delay", 1)[0]


def refractory(simulator):
    """Spike width and the level vmem is held at, one-shot fired from the comparator's buffer."""
    half = simulator.vdd / 2
    body = REFERENCES % {"e_leak": E_LEAK}
    body += f"""
vfire fire_in 0 pwl(0 {{vdd}} 1u {{vdd}} 1.002u 0 1.04u 0 1.042u {{vdd}})
xfire_p fire fire_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfire_n fire fire_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
rinput iin 0 1G
rtest test_en 0 1k
xbias vdd 0 iref ileak icomp irefr itest bias_mirror
xtrim vdd 0 leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 bench_leak_trim code={{leak_trim_code}}
xleak vdd 0 ileak e_leak vmem vmem leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 leak_ota
xmembrane vdd 0 iin itest test_en vmem membrane
xoneshot vdd 0 irefr fire vmem v_reset spike refractory_oneshot
.control
tran 1n 2.5u
meas tran spike_rise when v(spike)={half:.4f} rise=1 from=0.9u
meas tran spike_fall when v(spike)={half:.4f} fall=1 from=0.9u
let width = spike_fall - spike_rise
let hold_time = spike_fall - 20n
meas tran held_level find v(vmem) at=$&hold_time
echo "width = $&width"
echo "held = $&held_level"
.endc"""
    log = simulator.run("refractory", "refractory period and reset level", body)
    return figures(log, "width", 1)[0], figures(log, "held", 1)[0]


def transistor_spikes(simulator, name, source, stop):
    half = simulator.vdd / 2
    body = REFERENCES % {"e_leak": E_LEAK}
    body += f"""
iinput iin 0 {source}
rinput iin 0 1G
rtest test_en 0 1k
{NEURON_BLOCKS}
.control
tran 5n {stop:.4e}
wrdata {name}.dat v(spike)
.endc"""
    simulator.run(name, f"transistor neuron, {name}", body)
    rows = read_columns(simulator.folder / f"{name}.dat", 2)
    return rising_edges([row[0] for row in rows], [row[1] for row in rows], half)


# Model

class Model:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.binary = self.folder / "rate_bench.vvp"
        command = ["iverilog", "-g2012", "-o", str(self.binary),
                   f"-Prate_bench.PARAMETERS=\"{self.folder / 'model_parameters.txt'}\"",
                   str(ROOT / "model" / "lif_model.sv"), str(ROOT / "model" / "rate_bench.sv")]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"iverilog failed: {result.stderr.strip()}")

    def spikes(self, stop, current=0.0, slope=0.0, delay=0.0):
        command = ["vvp", "-n", str(self.binary), f"+i_in={current:.6e}", f"+slope={slope:.6e}",
                   f"+delay_ns={delay * 1e9:.3f}", f"+stop_ns={stop * 1e9:.1f}"]
        result = subprocess.run(command, capture_output=True, text=True, timeout=300)
        log = result.stdout + result.stderr
        if result.returncode != 0 or "FATAL" in log or "stop_ns" not in log:
            raise BenchError(f"model run failed: {log.strip()[-400:]}")
        return [value * 1e-9 for value in figures(log, "spike_ns")]


def write_parameters(path, parameters, dv, current, corner):
    lines = [f"# written by model/model_bench.py at {corner} from block benches of the extracted core"]
    for name, value in parameters.items():
        lines.append(f"{name} {value:.6e}")
    for x, y in zip(dv, current):
        lines.append(f"leak {x:.4f} {y:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    simulator = Simulator(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                          float(os.environ["SIGNOFF_VDD"]))
    try:
        # Block benches
        dv, current = leak_sweep(simulator)
        gm = -slope_at_zero(dv, current, GM_WINDOW)
        tail = tail_current(current)
        taus = leak_tau(simulator)
        capacitance = gm * sum(taus) / len(taus) * 1e-6
        v_start = E_LEAK + zero_crossing(dv, current)
        i_test, mirror_gain = test_source(simulator)
        v_trip = comparator_trip(simulator)
        leak_at_trip = current[min(range(len(dv)), key=lambda index: abs(dv[index] - (v_trip - E_LEAK)))]
        slope = (mirror_gain * RATE_INPUTS[0] + leak_at_trip) / capacitance
        if slope <= 0:
            raise BenchError(f"the neuron does not reach the trip point at {RATE_INPUTS[0] * 1e6:g} uA")
        t_delay = comparator_delay(simulator, v_trip, slope)
        t_refractory, v_reset = refractory(simulator)

        parameters = {
            "capacitance": capacitance, "e_leak": E_LEAK, "mirror_gain": mirror_gain,
            "i_test": i_test, "v_trip": v_trip, "t_delay": t_delay,
            "t_refractory": t_refractory, "v_reset": v_reset, "v_start": v_start,
        }
        write_parameters(folder / "model_parameters.txt", parameters, dv, current, corner)
        print(f"capacitance_pf = {capacitance * 1e12:.5g}")
        print(f"gm_us = {gm * 1e6:.5g}")
        print(f"tail_ua = {tail * 1e6:.5g}")
        print(f"v_trip = {v_trip:.5g}")
        print(f"slope_v_per_us = {slope * 1e-6:.5g}")
        print(f"t_delay_ns = {t_delay * 1e9:.5g}")
        print(f"t_refractory_us = {t_refractory * 1e6:.5g}")
        print(f"v_reset = {v_reset:.5g}")
        print(f"i_test_ua = {i_test * 1e6:.5g}")
        print(f"mirror_gain = {mirror_gain:.5g}")

        # Model and transistors at the same inputs
        model = Model(folder)
        for index, current_in in enumerate((*RATE_INPUTS, LOW_INPUT)):
            stop = INPUT_DELAY + run_time(current_in)
            source = f"pwl(0 0 {INPUT_DELAY:.3e} 0 {INPUT_DELAY + 10e-9:.3e} {current_in:.4e})"
            transistor = rate(transistor_spikes(simulator, f"rate_{index}", source, stop), INPUT_DELAY)
            predicted = rate(model.spikes(run_time(current_in), current=current_in), 0.0)
            error = error_pct(predicted, transistor)
            print(f"rate_transistor_mhz_{rate_label(current_in)} = {transistor * 1e-6:.5g}")
            print(f"rate_model_mhz_{rate_label(current_in)} = {predicted * 1e-6:.5g}")
            if current_in in RATE_INPUTS:
                print(f"rate_error_pct = {error:.4g}")
            else:
                print(f"rate_error_low_pct = {error:.4g}")

        # Rheobase from a slow input ramp, first spike in each
        source = f"pwl(0 {RAMP_START:.4e} {RAMP_DELAY:.3e} {RAMP_START:.4e} {RAMP_STOP:.3e} {ramp_current(RAMP_STOP):.4e})"
        first = first_edge(transistor_spikes(simulator, "ramp", source, RAMP_STOP), RAMP_DELAY,
                           "spike on the transistor neuron's input ramp")
        print(f"rheobase_transistor_ua = {ramp_current(first) * 1e6:.4g}")
        first = first_edge(model.spikes(RAMP_STOP, current=RAMP_START, slope=RAMP_SLOPE, delay=RAMP_DELAY),
                           RAMP_DELAY, "spike on the model's input ramp")
        print(f"rheobase_model_ua = {ramp_current(first) * 1e6:.4g}")
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
