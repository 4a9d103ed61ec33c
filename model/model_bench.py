"""Model bench: parameters from block benches, then the model against the transistor neuron, untrimmed and trimmed."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402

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

TITLE = re.compile(r"^\*")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=", re.IGNORECASE)
TILE = re.compile(r"^\s*\.subckt\s+lif_neuron\s", re.IGNORECASE | re.MULTILINE)

NEURON_NETLIST = "netlist/lif_neuron.spice"
REFERENCES = "benches/references.spice"


def set_parameters(lines, settings):
    """The lines with each named .param given its value; every name must be set exactly once."""
    found = set()
    result = []
    for line in lines:
        match = PARAMETER.match(line)
        if match and match.group(1) in settings:
            name = match.group(1)
            if name in found:
                raise BenchError(f".param {name} is set twice")
            found.add(name)
            line = f".param {name} = {settings[name]:.9g}"
        result.append(line)
    missing = sorted(set(settings) - found)
    if missing:
        raise BenchError(f"no .param {', '.join(missing)}")
    return result


def fill_deck(text, header, vdd, netlist, references, settings, tile):
    """A bench deck with the corner's header, supply and netlist, its includes and its settings.

    The deck's own include of the neuron's top is left out when the netlist brings
    the extracted tile, since two definitions of lif_neuron would clash.
    """
    lines = text.splitlines()
    if not lines or not TITLE.match(lines[0]):
        raise BenchError("the deck has no title line")
    title, *body = lines
    filled = [title, f".include {header}", f".param vdd={vdd}", f".include {netlist}"]
    for line in set_parameters(body, settings):
        match = INCLUDE.match(line)
        if match:
            path = match.group(1)
            if path == NEURON_NETLIST and tile:
                continue
            line = f".include {references if path == REFERENCES else ROOT / path}"
        filled.append(line)
    return "\n".join(filled) + "\n"


class Simulator:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.tile = bool(TILE.search(Path(netlist).read_text()))
        (self.folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    def references(self, code):
        """The bench references with the leak trim code set, in the run folder."""
        path = self.folder / f"references_code{code}.spice"
        lines = (ROOT / REFERENCES).read_text().splitlines()
        path.write_text("\n".join(set_parameters(lines, {"leak_trim_code": code})) + "\n")
        return path

    def run(self, deck, name, code, settings=None, data=None):
        """Runs a deck of benches/ as name.sp at the trim code; a data file it writes becomes name.dat."""
        text = fill_deck((ROOT / "benches" / deck).read_text(), self.header, self.vdd, self.netlist,
                         self.references(code), settings or {}, self.tile)
        (self.folder / f"{name}.sp").write_text(text)
        if data:
            (self.folder / data).unlink(missing_ok=True)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                capture_output=True, text=True, timeout=600)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise BenchError(f"{name}: ngspice exit {result.returncode}, see {name}.log")
        if data:
            written = self.folder / data
            if not written.exists():
                raise BenchError(f"{name}: ngspice wrote no {data}, see {name}.log")
            return written.replace(self.folder / f"{name}.dat")
        return log


def leak_sweep(simulator, code, name="sweep"):
    """Current into vmem from every block against vmem - E_leak, no input."""
    settings = {"e_leak_level": E_LEAK, "sweep_low": SWEEP_LOW, "sweep_high": SWEEP_HIGH, "sweep_step": SWEEP_STEP}
    rows = read_columns(simulator.run("model_sweep.sp", name, code, settings, data="model_sweep.dat"), 2)
    dv = [row[0] - E_LEAK for row in rows]
    current = [row[1] for row in rows]
    expected = round((SWEEP_HIGH - SWEEP_LOW) / SWEEP_STEP) + 1
    if len(dv) != expected:
        raise BenchError(f"{name} has {len(dv)} points, not {expected}")
    return dv, current


def leak_tau(simulator, code, name="tau"):
    """tau of the whole neuron from the leak bench, rising and falling."""
    return figures(simulator.run("leak.sp", name, code), "tau_us", 2)


def test_source(simulator, code):
    """Test current and input mirror gain into vmem held at TEST_LEVEL."""
    log = simulator.run("model_test.sp", "test_source", code, {"test_level": TEST_LEVEL})
    return figures(log, "test_current", 1)[0], figures(log, "mirror_gain", 1)[0]


def comparator_trip(simulator, code):
    """Comparator trip point against V_thr, from a DC sweep of its input."""
    rows = read_columns(simulator.run("model_trip.sp", "trip", code, data="model_trip.dat"), 2)
    return first_edge(rising_edges([row[0] for row in rows], [row[1] for row in rows], simulator.vdd / 2), 0.0,
                      "the comparator's output")


def comparator_delay(simulator, code, v_trip, slope, name="delay"):
    """From vmem crossing the trip point to spike, with vmem ramped at the neuron's slope."""
    settings = {"e_leak_level": E_LEAK, "trip_level": v_trip, "ramp_slope": slope}
    return figures(simulator.run("model_delay.sp", name, code, settings), "delay", 1)[0]


def refractory(simulator, code, name="refractory"):
    """Spike width and the level vmem is held at, one-shot fired from the comparator's buffer."""
    log = simulator.run("model_refractory.sp", name, code, {"e_leak_level": E_LEAK})
    return figures(log, "width", 1)[0], figures(log, "held", 1)[0]


def transistor_spikes(simulator, code, name, start, level, delay, rise, stop):
    """Rising edges of spike for an input held at start until delay, then brought to level over rise."""
    settings = {"e_leak_level": E_LEAK, "input_start": start, "input_level": level, "input_delay": delay,
                "input_rise": rise, "stop_time": stop}
    rows = read_columns(simulator.run("model_rate.sp", name, code, settings, data="model_rate.dat"), 2)
    return rising_edges([row[0] for row in rows], [row[1] for row in rows], simulator.vdd / 2)


# Model

class Model:
    def __init__(self, folder, parameters="model_parameters.txt"):
        self.folder = Path(folder)
        self.binary = self.folder / f"{Path(parameters).stem}.vvp"
        command = ["iverilog", "-g2012", "-o", str(self.binary),
                   f"-Prate_bench.PARAMETERS=\"{self.folder / parameters}\"",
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
        lines.append(f"{name} {value}" if isinstance(value, int) else f"{name} {value:.6e}")
    for x, y in zip(dv, current):
        lines.append(f"leak {x:.4f} {y:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


# Block benches at one code

class Blocks:
    """The model's parameters from the block benches at one trim code."""

    def __init__(self, simulator, code, i_test, mirror_gain, v_trip, suffix=""):
        self.dv, self.current = leak_sweep(simulator, code, f"sweep{suffix}")
        self.gm = -slope_at_zero(self.dv, self.current, GM_WINDOW)
        self.tail = tail_current(self.current)
        self.taus = leak_tau(simulator, code, f"tau{suffix}")
        self.capacitance = self.gm * sum(self.taus) / len(self.taus) * 1e-6
        self.v_start = E_LEAK + zero_crossing(self.dv, self.current)

        nearest = min(range(len(self.dv)), key=lambda index: abs(self.dv[index] - (v_trip - E_LEAK)))
        self.slope = (mirror_gain * RATE_INPUTS[0] + self.current[nearest]) / self.capacitance
        if self.slope <= 0:
            raise BenchError(f"the neuron does not reach the trip point at {RATE_INPUTS[0] * 1e6:g} uA, code {code}")
        self.t_delay = comparator_delay(simulator, code, v_trip, self.slope, f"delay{suffix}")
        self.t_refractory, self.v_reset = refractory(simulator, code, f"refractory{suffix}")

        self.parameters = {
            "trim_code": code, "capacitance": self.capacitance, "e_leak": E_LEAK, "mirror_gain": mirror_gain,
            "i_test": i_test, "v_trip": v_trip, "t_delay": self.t_delay,
            "t_refractory": self.t_refractory, "v_reset": self.v_reset, "v_start": self.v_start,
        }

    def write(self, path, corner):
        write_parameters(path, self.parameters, self.dv, self.current, corner)


def step_rate(simulator, model, code, current, name):
    """Transistor and model rates for an input step of current, in Hz."""
    stop = INPUT_DELAY + run_time(current)
    edges = transistor_spikes(simulator, code, name, 0.0, current, INPUT_DELAY, 10e-9, stop)
    return rate(edges, INPUT_DELAY), rate(model.spikes(run_time(current), current=current), 0.0)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    header = os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    simulator = Simulator(folder, header, os.environ["SIGNOFF_NETLIST"], vdd)
    try:
        untrimmed = trim.untrimmed_code()

        # Block benches at the untrimmed code
        i_test, mirror_gain = test_source(simulator, untrimmed)
        v_trip = comparator_trip(simulator, untrimmed)
        blocks = Blocks(simulator, untrimmed, i_test, mirror_gain, v_trip)
        blocks.write(folder / "model_parameters.txt", corner)
        print(f"capacitance_pf = {blocks.capacitance * 1e12:.5g}")
        print(f"gm_us = {blocks.gm * 1e6:.5g}")
        print(f"tail_ua = {blocks.tail * 1e6:.5g}")
        print(f"v_trip = {v_trip:.5g}")
        print(f"slope_v_per_us = {blocks.slope * 1e-6:.5g}")
        print(f"t_delay_ns = {blocks.t_delay * 1e9:.5g}")
        print(f"t_refractory_us = {blocks.t_refractory * 1e6:.5g}")
        print(f"v_reset = {blocks.v_reset:.5g}")
        print(f"i_test_ua = {i_test * 1e6:.5g}")
        print(f"mirror_gain = {mirror_gain:.5g}")

        # Model and transistors at the same inputs
        model = Model(folder)
        rates = {}
        for index, current_in in enumerate((*RATE_INPUTS, LOW_INPUT)):
            transistor, predicted = step_rate(simulator, model, untrimmed, current_in, f"rate_{index}")
            rates[current_in] = transistor, predicted
            error = error_pct(predicted, transistor)
            print(f"rate_transistor_mhz_{rate_label(current_in)} = {transistor * 1e-6:.5g}")
            print(f"rate_model_mhz_{rate_label(current_in)} = {predicted * 1e-6:.5g}")
            if current_in in RATE_INPUTS:
                print(f"rate_error_pct = {error:.4g}")
            else:
                print(f"rate_error_low_pct = {error:.4g}")

        # Rheobase from a slow input ramp, first spike in each
        edges = transistor_spikes(simulator, untrimmed, "ramp", RAMP_START, ramp_current(RAMP_STOP), RAMP_DELAY,
                                  RAMP_STOP - RAMP_DELAY, RAMP_STOP)
        first = first_edge(edges, RAMP_DELAY, "spike on the transistor neuron's input ramp")
        print(f"rheobase_transistor_ua = {ramp_current(first) * 1e6:.4g}")
        first = first_edge(model.spikes(RAMP_STOP, current=RAMP_START, slope=RAMP_SLOPE, delay=RAMP_DELAY),
                           RAMP_DELAY, "spike on the model's input ramp")
        print(f"rheobase_model_ua = {ramp_current(first) * 1e6:.4g}")

        # The code that the trim search picks at this corner, with the resistors' coefficient put back.
        # Both the model and the transistors are then run without it, on the same netlist.
        search_folder = folder / "trim"
        search_folder.mkdir(exist_ok=True)
        try:
            _, _, code = trim.search(search_folder, header, vdd, temperature)
        except (RuntimeError, ValueError) as error:
            raise BenchError(f"trim search: {error}")
        print(f"trim_code = {code}")

        # At the untrimmed code the benches and rate runs above are the trimmed ones too
        if code == untrimmed:
            trimmed = blocks
        else:
            trimmed = Blocks(simulator, code, i_test, mirror_gain, v_trip, "_trimmed")
        trimmed.write(folder / "model_parameters_trimmed.txt", corner)
        print(f"gm_trimmed_us = {trimmed.gm * 1e6:.5g}")
        for tau in trimmed.taus:
            print(f"tau_trimmed_us = {tau:.5g}")
        print(f"t_delay_trimmed_ns = {trimmed.t_delay * 1e9:.5g}")
        print(f"t_refractory_trimmed_us = {trimmed.t_refractory * 1e6:.5g}")

        if code != untrimmed:
            model = Model(folder, "model_parameters_trimmed.txt")
            for index, current_in in enumerate(RATE_INPUTS):
                rates[current_in] = step_rate(simulator, model, code, current_in, f"rate_trimmed_{index}")
        for current_in in RATE_INPUTS:
            transistor, predicted = rates[current_in]
            print(f"rate_transistor_trimmed_mhz_{rate_label(current_in)} = {transistor * 1e-6:.5g}")
            print(f"rate_model_trimmed_mhz_{rate_label(current_in)} = {predicted * 1e-6:.5g}")
            print(f"rate_error_trimmed_pct = {error_pct(predicted, transistor):.4g}")
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
