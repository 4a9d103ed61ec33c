"""Writes doc/datasheet.md and its plots from sign-off runs of the neuron and the drawn blocks."""

import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
import trim  # noqa: E402
import trim_spread  # noqa: E402

BUILD = ROOT / "build"
DOC = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ff_hot")
BLOCKS = ("bias_mirror", "leak_ota", "membrane", "threshold_comparator", "refractory_oneshot")
TILE = "lif_neuron"
LEF_SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;")
LEF_PIN = re.compile(r"^\s*PIN\s+(\S+)\s*$")
LEF_LAYER = re.compile(r"^\s*LAYER\s+(\S+)\s*;")
LEF_RECT = re.compile(r"^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;")
MODEL_SWEEP = [0.5e-6 + step * 0.25e-6 for step in range(19)]
SWEEP_FIGURE = re.compile(r"^\s*tau_code(\d+)_(rise|fall)_us\s*=\s*(\S+)\s*$")
TRIM_PLOT = "trim_tau_code.png"


class DatasheetError(Exception):
    pass


# Inputs

def spec_rows(config):
    """Rows in the order signoff tables them: included files first, then the configuration's own."""
    data = tomllib.loads((ROOT / config).read_text())
    rows = []
    if "include" in data:
        rows += tomllib.loads((ROOT / data["include"]).read_text()).get("spec", [])
    return rows + data.get("spec", [])


def read_table(path):
    """Rows of a signoff table.md as dictionaries keyed by its header."""
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    return [dict(zip(header, (cell.strip() for cell in line.strip("|").split("|")))) for line in lines[2:]]


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            values.setdefault(row["row"], []).append((row["where"], float(row["value"]), row["netlist"]))
    return values


def run_folder(name):
    folder = BUILD / "signoff" / name
    for needed in ("spec/values.csv", "spec/table.md", "report.json"):
        if not (folder / needed).exists():
            raise DatasheetError(f"no {needed} in {folder}: run signoff run signoff/{name}.toml first")
    return folder


def commit():
    """The commit that make datasheet noted before its runs, and whether the tree was clean."""
    path = BUILD / "datasheet_commit.txt"
    if not path.exists():
        raise DatasheetError(f"no {path}: run make datasheet, which notes the commit before its runs")
    lines = path.read_text().split()
    if len(lines) != 2 or not lines[1].isdigit():
        raise DatasheetError(f"{path} is not a commit and a count of changed files")
    return lines[0] + (" with uncommitted changes" if int(lines[1]) else "")


def tile_pins(path):
    """The tile's size and, for each LEF pin, its layer, the edges it reaches and its span along them."""
    if not Path(path).exists():
        raise DatasheetError(f"no {path}: make layouts writes the tile's LEF")
    size, pins, name, layer = None, {}, None, None
    for line in Path(path).read_text().splitlines():
        if match := LEF_SIZE.match(line):
            size = (float(match.group(1)), float(match.group(2)))
        elif match := LEF_PIN.match(line):
            name, layer = match.group(1), None
        elif line.strip() == f"END {name}":
            name = None
        elif name and (match := LEF_LAYER.match(line)):
            layer = match.group(1)
        elif name and layer and (match := LEF_RECT.match(line)):
            pins.setdefault(name, []).append((layer, *map(float, match.groups())))
    if size is None or not pins:
        raise DatasheetError(f"{path}: no SIZE or no PIN")
    width, height = size
    rows = []
    for pin, rects in pins.items():
        for layer, x0, y0, x1, y1 in rects:
            edges = [edge for edge, touches in (("bottom", y0 <= 0.0), ("top", y1 >= height),
                                                 ("left", x0 <= 0.0), ("right", x1 >= width)) if touches]
            if not edges:
                raise DatasheetError(f"{path}: pin {pin} does not reach the tile's edge")
            along = (x0, x1) if edges[0] in ("bottom", "top") else (y0, y1)
            rows.append((pin, layer, edges, along))
    return size, rows


# Figures

def model_log(corner):
    path = BUILD / "datasheet" / f"model_{corner}.log"
    if not path.exists():
        raise DatasheetError(f"no {path}: make datasheet runs the model bench at each corner")
    return path.read_text()


def rates_vs_input(corner):
    """Transistor and model rates at the model bench's inputs, and both rheobases."""
    text = model_log(corner)
    points = []
    for current in (*model_bench.RATE_INPUTS, model_bench.LOW_INPUT):
        label = model_bench.rate_label(current)
        transistor = model_bench.figures(text, f"rate_transistor_mhz_{label}", 1)[0]
        model = model_bench.figures(text, f"rate_model_mhz_{label}", 1)[0]
        points.append((current * 1e6, transistor, model))
    rheobase_transistor = model_bench.figures(text, "rheobase_transistor_ua", 1)[0]
    rheobase_model = model_bench.figures(text, "rheobase_model_ua", 1)[0]
    errors = model_bench.figures(text, "rate_error_pct", 3)
    return sorted(points), rheobase_transistor, rheobase_model, errors


def model_curve(corner):
    """The model's rate over a finer input sweep, on the corner's own parameters."""
    folder = BUILD / "datasheet" / f"model_{corner}"
    if not (folder / "model_parameters.txt").exists():
        raise DatasheetError(f"no model parameters for {corner} in {folder}")
    model = model_bench.Model(folder)
    curve = []
    for current in MODEL_SWEEP:
        spikes = model.spikes(16e-6, current=current)
        rate = model_bench.rate(spikes, 0.0) * 1e-6 if len(spikes) >= 4 else 0.0
        curve.append((current * 1e6, rate))
    return curve


def trim_sweep(path):
    """Rising and falling tau at every code, from one corner's log of the trim sweep."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"no {path}: make datasheet runs the trim sweep at each corner")
    edges = {}
    for line in path.read_text().splitlines():
        match = SWEEP_FIGURE.match(line)
        if not match:
            continue
        code, edge, value = int(match.group(1)), match.group(2), float(match.group(3))
        if edge in edges.setdefault(code, {}):
            raise DatasheetError(f"{path}: code {code} {edge} printed twice")
        if not (math.isfinite(value) and value > 0):
            raise DatasheetError(f"{path}: code {code} {edge} has no usable tau ({value})")
        edges[code][edge] = value
    missing = [code for code in range(trim.CODES) if len(edges.get(code, {})) != 2]
    if missing or len(edges) != trim.CODES:
        raise DatasheetError(f"{path}: the sweep lacks codes {missing or sorted(set(edges) - set(range(trim.CODES)))}")
    return {code: (edges[code]["rise"], edges[code]["fall"]) for code in range(trim.CODES)}


def trim_record(path):
    """Each corner's header and draws from make trim's record."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"no {path}: run make trim, which writes the spread over mismatch")
    try:
        return trim_spread.read_sections(path.read_text())
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None


RST_HEADING = re.compile(r"^([=\-~^\"'`#*+])\1{2,}\s*$")
RST_BORDER = re.compile(r"^=+( +=+)+\s*$")


def rst_sections(text):
    """(title, lines) for each section of a reStructuredText note, the title being its first heading."""
    lines = text.splitlines()
    sections, title, body = [], None, []
    index = 0
    while index < len(lines):
        line = lines[index]
        following = lines[index + 1] if index + 1 < len(lines) else ""
        if line.strip() and not RST_BORDER.match(line) and RST_HEADING.match(following) \
                and len(following.strip()) >= len(line.strip()):
            if title is not None:
                sections.append((title, body))
            title, body = line.strip(), []
            index += 2
            continue
        body.append(line)
        index += 1
    if title is not None:
        sections.append((title, body))
    return sections


def rst_table(lines):
    """A simple reStructuredText table as Markdown rows; columns are cut at the border's gaps."""
    starts = [match.start() for match in re.finditer(r"=+", lines[0])]
    rows = []
    for line in lines:
        if RST_BORDER.match(line) or not line.strip():
            continue
        rows.append([line[start:end].strip() for start, end in zip(starts, starts[1:] + [None])])
    if not rows:
        return []
    header, *rest = rows
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)] + ["| " + " | ".join(row) + " |" for row in rest]


def rst_to_markdown(lines):
    """Paragraphs and simple tables of a note's section, with its literals as Markdown code."""
    out, index = [], 0
    while index < len(lines):
        if RST_BORDER.match(lines[index]):
            end = index + 1
            borders = 1
            while end < len(lines) and borders < 3:
                borders += bool(RST_BORDER.match(lines[end]))
                end += 1
            out += rst_table(lines[index:end])
            index = end
            continue
        out.append(lines[index])
        index += 1
    text = "\n".join(out).strip()
    return re.sub(r"``([^`]+)``", r"`\1`", text)


def register_timing(path):
    """The trim register's write timing from its note, or a plain sentence that the note is not written."""
    path = Path(path)
    if not path.exists():
        return ("The write timing of the trim register is not given yet, because the register's own note "
                "has not been written.")
    sections = rst_sections(path.read_text())
    if not sections:
        raise DatasheetError(f"{path} has no title")
    title = sections[0][0]
    timing = [body for heading, body in sections[1:] if "timing" in heading.lower()]
    if not timing:
        return f"The write timing of the trim register is given in the note {title}."
    return f"From the note {title}:\n\n" + rst_to_markdown(timing[0])


def ripple_frequencies():
    text = (ROOT / "benches" / "ripple.sp").read_text()
    match = re.search(r"set frequencies = \(([^)]*)\)", text)
    if not match:
        raise DatasheetError("no frequency list in the ripple bench")
    return [float(word) for word in match.group(1).split()]


def square_frequency():
    text = (ROOT / "benches" / "ripple.sp").read_text()
    match = re.search(r"square_period=\{1 / ([0-9.eE+-]+)\}", text)
    if not match:
        raise DatasheetError("no square period in the ripple bench")
    return float(match.group(1))


# Plots

def plot_rate(path):
    figure, axes = plot.subplots(figsize=(5.5, 3.6), dpi=100)
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:red", "tab:green")):
        points, _, _, _ = rates_vs_input(corner)
        axes.plot([p[0] for p in points], [p[1] for p in points], "o", color=colour, label=f"transistors {corner}")
        curve = model_curve(corner)
        axes.plot([c[0] for c in curve], [c[1] for c in curve], "-", color=colour, label=f"model {corner}")
    axes.set_xlabel("input current (uA)")
    axes.set_ylabel("firing rate (MHz)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plot.close(figure)


def plot_ripple(path, values):
    """The sine tones as a curve and the square wave, which the bench prints last, as a square marker."""
    frequencies = ripple_frequencies()
    square = square_frequency()
    figure, axes = plot.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner in CORNERS:
        rejection = [value for where, value, _ in values["ripple_rejection"] if where == corner]
        if len(rejection) != len(frequencies) + 1:
            raise DatasheetError(f"{len(rejection)} ripple figures at {corner}, "
                                 f"{len(frequencies)} tones and the square in the bench")
        line, = axes.semilogx(frequencies, rejection[:-1], "o-", label=f"{corner}, sine")
        axes.semilogx([square], [rejection[-1]], "s", color=line.get_color(), label=f"{corner}, square")
    axes.axhline(26, color="black", linestyle="--", linewidth=1, label="limit 26 dB")
    axes.set_xlabel("ripple frequency (Hz)")
    axes.set_ylabel("rejection (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plot.close(figure)


def plot_step(path, step_file):
    rows = model_bench.read_columns(step_file, 4)
    window = [row for row in rows if 4e-6 <= row[0] <= 12e-6]
    figure, axes = plot.subplots(figsize=(5.5, 3.2), dpi=100)
    axes.plot([row[0] * 1e6 for row in window], [row[3] for row in window], label="E_leak")
    axes.plot([row[0] * 1e6 for row in window], [row[1] for row in window], label="vmem")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plot.close(figure)


def plot_trim(path, sweeps):
    figure, axes = plot.subplots(figsize=(5.5, 3.4), dpi=100)
    axes.axhspan(0.95, 1.05, color="grey", alpha=0.15, label="0.95 to 1.05 us")
    axes.axvline(trim.untrimmed_code(), color="black", linestyle=":", linewidth=1, label="untrimmed code")
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:red", "tab:green")):
        codes = sorted(sweeps[corner])
        axes.plot(codes, [trim.mean_tau(sweeps[corner][code]) for code in codes], "o-", markersize=3,
                  color=colour, label=corner)
    axes.set_xlabel("leak_trim code")
    axes.set_ylabel("leak tau (us)")
    axes.set_xlim(-0.5, trim.CODES - 0.5)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": "Written by doc/datasheet.py from the trim sweep "
                                                  "(signoff/design/trim_sweep.toml) at tt, ss_cold and ff_hot"})
    plot.close(figure)


# Tables

def fmt(value):
    if value == 0:
        return "0"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))) - 1)
    return f"{value:.{min(digits, 4)}f}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"min {row['min']:g}")
    if "max" in row:
        parts.append(f"max {row['max']:g}")
    return ", ".join(parts)


def source(row, netlist, run_name):
    """What a row's figure was simulated on, from the bench that prints it and the run."""
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model bench, extracted tile and blocks"
    if bench in ("loop", "leak_tempco", "trim"):
        return "extracted blocks"
    if bench in ("logic", "reset"):
        return "RTL"
    if bench == "flow":
        return "routed netlist"
    if netlist in ("layout", "configured"):
        return "extracted tile" if run_name in ("neuron", TILE) else "extracted block"
    return "schematic"


def electrical_rows(config, folder, run_name):
    rows = spec_rows(config)
    table = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")
    if len(table) != len(rows):
        raise DatasheetError(f"{folder}: {len(table)} table rows against {len(rows)} in {config}")
    lines = []
    for row, tabled in zip(rows, table):
        if tabled["Row"] != row["about"]:
            raise DatasheetError(f"{folder}: table row '{tabled['Row']}' is not '{row['about']}'")
        found = values.get(row["name"], [])
        if not found:
            lines.append(f"| {row['about']} | {limit_text(row)} | | | | {row.get('unit', '')} | | {run_name} | {tabled['Status']} |")
            continue
        numbers = [value for _, value, _ in found]
        typical = [value for where, value, _ in found if where.startswith("tt")]
        if "samples" in row:
            typical = []
        lines.append("| {} | {} | {} | {} | {} | {} | {} | {} | {} |".format(
            row["about"], limit_text(row), fmt(min(numbers)),
            ", ".join(fmt(value) for value in typical), fmt(max(numbers)),
            row.get("unit", ""), source(row, found[0][2], run_name), run_name, tabled["Status"]))
    return lines


def prediction_example(sweep):
    low, high = 0, trim.CODES - 1
    tau_low, tau_high = trim.mean_tau(sweep[low]), trim.mean_tau(sweep[high])
    exact = low + (tau_low - trim.TARGET_US) * (high - low) / (tau_low - tau_high)
    predicted = trim.predicted_code({low: sweep[low], high: sweep[high]})
    return (f"At tt, for example, the sweep gives {tau_low:.3f} us at code {low} and {tau_high:.3f} us at code {high}, "
            f"so the line meets {trim.TARGET_US:.1f} us at code {exact:.1f} and the search measures codes "
            f"{', '.join(str(code) for code in (predicted - 1, predicted, predicted + 1) if 0 <= code < trim.CODES)}.")


def trim_section(sweeps, record, register):
    """The datasheet's Leak trim section: the sweep, the search, the spread over mismatch at each corner and the register."""
    untrimmed = trim.untrimmed_code()
    top = trim.CODES - 1
    spans = ["| Corner | Code 0 (us) | Code {0} (us) | Code {1} (us) | Code nearest {2:.1f} us | Its tau, rising and falling (us) |"
             .format(untrimmed, top, trim.TARGET_US), "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        sweep = sweeps[corner]
        nearest = trim.nearest_code(sweep)
        spans.append(f"| {corner} | {trim.mean_tau(sweep[0]):.3f} | {trim.mean_tau(sweep[untrimmed]):.3f} | "
                     f"{trim.mean_tau(sweep[top]):.3f} | {nearest} | {sweep[nearest][0]:.3f}, {sweep[nearest][1]:.3f} |")

    low, high = trim_spread.WINDOW_US
    spread = ["| Corner | tau | Mean (us) | 3 sigma (us) | Mean minus and plus 3 sigma (us) | Codes chosen |",
              "|---|---|---|---|---|---|"]
    verdicts, runs = [], []
    for corner in sorted(record, key=trim_spread.corner_key):
        header, draws = record[corner]
        result = trim_spread.summary(draws)
        codes = ", ".join(f"{code} on {count}" for code, count in result["codes"])
        for label, (mean, three_sigma) in ((f"untrimmed, code {untrimmed}", result["before"]), ("trimmed", result["after"])):
            chosen = codes if label == "trimmed" else ""
            spread.append(f"| {corner} | {label} | {mean:.4f} | {three_sigma:.4f} | "
                          f"{mean - three_sigma:.4f} to {mean + three_sigma:.4f} | {chosen} |")
        if result["outside"]:
            outside = result["outside"]
            names = ("draw {} lies" if len(outside) == 1 else "draws {} lie").format(", ".join(map(str, outside)))
            verdicts.append(f"At {corner}, {names} outside {low:g} to {high:g} us after the trim, rising or falling.")
        else:
            verdicts.append(f"At {corner}, every trimmed draw lies within {low:g} to {high:g} us, rising and falling.")
        runs.append(f"{len(draws)} draws at {corner} (`{header['command']}`, commit {header['commit']}, "
                    f"{header['date']}, {header['run time']})")
    missing = [corner for corner in CORNERS if corner not in record]
    if missing:
        verdicts.append(f"The record holds no run at {', '.join(missing)}.")

    return f"""## Leak trim

leak_trim[4:0] sets the degeneration of the leak OTA, and with it tau, for each neuron. A higher code takes resistance out and gives a shorter tau. Code {untrimmed} gives the untrimmed resistance, and every other figure of this datasheet is taken at that code. The sweep below runs the leak step of the `leak` bench at every code, with the temperature coefficient of the res_xhigh_po resistors put back at the corner's temperature, because the kit's ngspice model drops it (run "trim sweep", `signoff sim signoff/design/trim_sweep.toml sweep --corner CORNER`). Where one tau is given, it is the mean of the rising and falling settling.

{chr(10).join(spans)}

![trim](trim_tau_code.png)

### Finding the code

The code is found for each neuron with the search that the `trim` bench of the neuron runs. tau is read from the membrane's settling after E_leak steps by 50 mV, from 0.875 to 0.925 V and back, each level held 20 us. The time from 20% to 80% of the settling, divided by ln 4, is tau, and the search uses the mean of the rising and falling tau.

1. Measure tau at code 0, at code {top} and at the untrimmed code {untrimmed}.
2. Draw a straight line through the taus at codes 0 and {top}, and take the code where it meets {trim.TARGET_US:.1f} us, rounded to the nearest code and kept within 0 to {top}.
3. Measure tau at that code and at the codes on either side of it.
4. Of all the codes measured, choose the one whose tau lies nearest {trim.TARGET_US:.1f} us. On a tie the lower code is chosen.

{prediction_example(sweeps["tt"])} The line serves because each step takes the same resistance out of 1/Gm = 1/gm + n R, so tau is close to linear in the code. Note that vmem is not a pin of the neuron, and the benches read it inside the circuit, so a tester needs its own way to observe the settling.

### Spread over mismatch

`make trim` ran the search on {"; on ".join(runs)}. Before is tau at the untrimmed code and after is tau at the chosen code.

{chr(10).join(spread)}

{" ".join(verdicts)}

### Writing the code

{register}
"""


POWER_UP = ("spike_peak_v", "rail_at_peak_v", "spike_from_us", "spike_gone_at_us",
            "spike_after_ramp_v", "vmem_after_ramp_v")


def power_up(path):
    """The power-up bench's figures from its run log."""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"no {path}: make datasheet runs the power_up bench at tt")
    text = path.read_text()
    return {name: model_bench.figures(text, name, 1)[0] for name in POWER_UP}


def power_up_section(figures):
    return f"""## Power-up

While vdd ramps from 0 V to 1.8 V in 2 us with no input, and iref is already at 0.5 uA when the ramp starts, spike follows the rail from {figures['spike_from_us']:.2f} us to {figures['spike_gone_at_us']:.2f} us after the ramp starts, peaking at {figures['spike_peak_v']:.2f} V with the rail at {figures['rail_at_peak_v']:.2f} V, because the one-shot's timing capacitor starts empty. From 3.9 us after the ramp starts spike stays below {max(figures['spike_after_ramp_v'], 1e-3) * 1000:.0f} mV and vmem rests at {figures['vmem_after_ramp_v']:.3f} V (run "power up", `signoff sim signoff/neuron.toml power_up --corner tt`, on the extracted tile). With iref rising together with vdd, spike can rise to the full rail and still be high after the ramp has ended; the project has no bench of that case, so no figure is given. Logic that takes spike must therefore treat it as valid only once it has been low with the rail up. A test-mode window opened on the first clock after reset can count a spike that was still high when rst_n was released, because the test sequencer's spike synchroniser comes out of reset low and so takes that spike for a rising edge.
"""


def tile_section(size, pins, figures):
    width, height = size
    area = figures[f"{TILE}.area_um2"]
    blocks = figures["blocks_area_um2"]
    lines = ["| Pin | Edge | Layer | From x (um) | To x (um) |", "|---|---|---|---|---|"]
    for pin, layer, edges, (low, high) in pins:
        edge = edges[0] + (", whole width" if {"left", "right"} <= set(edges) else "")
        lines.append(f"| {pin} | {edge} | {layer} | {low:.3f} | {high:.3f} |")
    return f"""## Tile

The neuron is drawn as one tile, `lif_neuron`, of {width:.2f} x {height:.2f} um ({area:.0f} um2, against {blocks:.0f} um2 for the five blocks' own boxes; run "lif_neuron"). The vdd rail runs along the top edge and the vss rail along the bottom edge, each over the whole width on metal1, so tiles abut in a row at a pitch of {width:.2f} um and share their rails. Every signal pin lies on the top or bottom edge, so an abutting tile touches rails only. The LEF (`build/layout/{TILE}.lef`, written by Magic) is CLASS BLOCK with everything that is not a pin under OBS. Positions are from the tile's lower left corner.

{chr(10).join(lines)}

![lif_neuron](layout_{TILE}.png)
"""


def main():
    neuron = run_folder("neuron")
    tile = run_folder(TILE)
    tile_figures = json.loads((tile / "report.json").read_text())["figures"]
    power_text = power_up_section(power_up(BUILD / "datasheet" / "power_up_tt.log"))
    tile_text = tile_section(*tile_pins(BUILD / "layout" / f"{TILE}.lef"), tile_figures)
    blocks = {cell: run_folder(cell) for cell in BLOCKS}
    values = read_values(neuron / "spec" / "values.csv")
    revision = commit()

    plot_rate(DOC / "datasheet_rate.png")
    plot_ripple(DOC / "datasheet_ripple.png", values)
    plot_step(DOC / "datasheet_step.png", neuron / "spec" / "leak" / "tt" / "step.dat")

    pins = {where: value for where, value, _ in values.get("input_pin_headroom", [])}
    counts = {where: value for where, value, _ in values.get("test_mode_count", [])}
    if set(pins) != set(CORNERS) or set(counts) != set(CORNERS):
        raise DatasheetError("the input pin or test-mode count is missing at a corner")
    rheobases = {corner: rates_vs_input(corner)[1:3] for corner in CORNERS}

    sweeps = {corner: trim_sweep(BUILD / "datasheet" / f"trim_sweep_{corner}.log") for corner in CORNERS}
    plot_trim(DOC / TRIM_PLOT, sweeps)
    leak_trim = trim_section(sweeps, trim_record(DOC / "trim_spread.txt"), register_timing(DOC / "trim_register.rst"))

    electrical = ["| Parameter | Limit | Min | Typ | Max | Unit | From | Run | Status |",
                  "|---|---|---|---|---|---|---|---|---|"]
    electrical += electrical_rows("signoff/neuron.toml", neuron, "neuron")
    electrical += electrical_rows(f"signoff/{TILE}.toml", tile, TILE)
    for cell, folder in blocks.items():
        electrical += electrical_rows(f"signoff/{cell}.toml", folder, cell)

    text = f"""# allquietneuron datasheet

allquietneuron is a leaky integrate-and-fire neuron on SKY130 with a 1 us membrane time constant. Input current charges a 2 pF MIM membrane, a degenerated OTA of 2 uS leaks it back to E_leak, and when the membrane crosses V_thr a one-shot holds it at V_reset for the refractory period and drives spike for exactly that long. A test mode switches on an internal 2 uA current so that the production tester can count spikes over a fixed window.

This file is written by `make datasheet` (`doc/datasheet.py`). Every figure comes from sign-off runs on commit {revision}: `signoff run signoff/neuron.toml` (run "neuron"), `signoff run signoff/lif_neuron.toml` for the drawn tile (run "lif_neuron"), `signoff run signoff/CELL.toml` for the five drawn blocks (runs named after the block), the model bench at each corner through `signoff sim signoff/neuron.toml model --corner CORNER` (run "model"), and the trim sweep at each corner (run "trim sweep"). The spread of the trim over mismatch comes from the record of `make trim`, which names its own run. Every bench that places the whole neuron simulates the extracted tile, with the wiring between its blocks, and the block benches simulate each block's own extraction.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | ripple of 100 mV peak is rejected by 26 dB or more |
| iref | input current | 0.5 uA into the pin | bias reference for every current in the neuron |
| iin | input current | 0 to 4 uA sunk from the pin | see the input drive below |
| e_leak | input voltage | 0.9 V | resting potential, ground-referenced |
| v_thr | input voltage | 1.2 V | firing threshold, ground-referenced |
| v_reset | input voltage | 0.8 V | reset level, ground-referenced |
| test_en | input, logic | 0 or vdd | high switches on the internal 2 uA test current |
| spike | output, logic | 0 or vdd | high for the refractory period after each firing, 0.3 us or more |
| leak_trim[4:0] | input, logic | 0 or vdd | leak trim code from the trim register, 19 untrimmed (see Leak trim) |

## Operating conditions

| Corner | Process | vdd | Temperature | R and C |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss_cold | slow | 1.62 V | 0 C | high |
| ff_hot | fast | 1.98 V | 85 C | low |

## Electrical characteristics

Min and max are taken over the three corners. Typ is the tt value, or the values at tt where a bench prints more than one. For a row judged on mismatch samples, min and max are the mean minus and plus 3 sigma at tt. The status is the one that the run printed.

{chr(10).join(electrical)}

## Input drive

iin is the diode of the membrane's input mirror (pfet_01v8_lvt) and idles about a PMOS threshold below vdd, following vdd. Whatever drives it must be a transistor sink or have an output resistance of 1 GOhm or more, because a lower resistance draws current at rest and passes supply ripple onto the membrane. Even 1 GOhm draws about 1 nA, which shifts the resting potential by about 0.5 mV against the 2 uS leak (a hand estimate, not a run). At 4 uA with the rail 100 mV below the corner's, the pin sits at {pins['tt']:.2f} V at tt, {pins['ss_cold']:.2f} V at ss_cold and {pins['ff_hot']:.2f} V at ff_hot (run "neuron", bench `reset_hold`), so a one-transistor sink keeps at least 0.4 V of headroom. The rheobase, the smallest input that fires the neuron, is {rheobases['tt'][0]:.3f} uA at tt, {rheobases['ss_cold'][0]:.3f} uA at ss_cold and {rheobases['ff_hot'][0]:.3f} uA at ff_hot on the transistors (run "model", from a slow input ramp).

## Test mode

1. Hold rst_n of the test sequencer low, then release it, with iin left open (1 GOhm or more).
2. Pulse start for one clock of the 10 MHz clock. The sequencer raises test_en and busy, which switches on the 2 uA test current.
3. After 256 clocks, busy falls and done rises. count[7:0] holds the number of spike rising edges seen in the window.
4. Pass when the count is 8 to 40.

The counts on the transistors with the sequencer in ngspice were {counts['tt']:.0f} at tt, {counts['ss_cold']:.0f} at ss_cold and {counts['ff_hot']:.0f} at ff_hot (run "neuron", bench `testmode`). `make bist` runs the same test at the three corners and prints each count with its verdict.

{power_text}
{leak_trim}
{tile_text}
## Plots

Firing rate against input current. The dots are the transistor neuron with the core extracted, the lines the model on the parameters that its bench took from block benches at the same corner (run "model").

![rate](datasheet_rate.png)

Ripple rejection against frequency, 100 mV peak on vdd, at the three corners, with the 30 kHz square wave of 2 ns edges as a square marker (run "neuron", bench `ripple`, on the extracted tile).

![ripple](datasheet_ripple.png)

Step response of the membrane at tt, E_leak stepped from 0.875 to 0.925 V (run "neuron", bench `leak`).

![step](datasheet_step.png)

Layouts of the five drawn blocks (written by `make core`).

![bias_mirror](layout_bias_mirror.png)
![leak_ota](layout_leak_ota.png)
![membrane](layout_membrane.png)
![threshold_comparator](layout_threshold_comparator.png)
![refractory_oneshot](layout_refractory_oneshot.png)
"""
    (DOC / "datasheet.md").write_text(text)
    print(f"wrote {DOC / 'datasheet.md'} from runs on commit {revision}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, model_bench.BenchError) as error:
        print(f"datasheet: {error}")
        sys.exit(1)
