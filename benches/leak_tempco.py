"""Leak bench with res_xhigh_po's temperature coefficient put back on the leak OTA's resistors."""

import os
import re
import subprocess
import sys
from pathlib import Path

# The kit's coefficient about 25 C, which ngspice drops from the behavioural body
TC1 = -2.47e-3
TC2 = 2.7e-6
T_NOMINAL = 25.0

# Length lost at the heads, from the kit's leff = l - 0.0592
HEAD_LENGTH = 0.0592

RESISTOR = "sky130_fd_pr__res_xhigh_po"
FIGURE = re.compile(r"^\s*tau_us\s*=\s*(\S+)\s*$")
LENGTH = re.compile(r"(?<=\s)([lL])\s*=\s*([0-9.eE+-]+)(u?)(?=\s|$)")

ROOT = Path(__file__).resolve().parent.parent


def resistance_factor(temperature):
    delta = temperature - T_NOMINAL
    return 1.0 + TC1 * delta + TC2 * delta * delta


def scaled_length(length, factor):
    return HEAD_LENGTH + (length - HEAD_LENGTH) * factor


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def scale_leak_resistors(netlist, factor, cell="leak_ota"):
    """Scale the length of every xhigh_po body inside the cell's subcircuit."""
    lines = join_continuations(netlist.splitlines())
    inside = False
    found = False
    scaled = 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x"):
            continue
        if not any(word.startswith(RESISTOR) for word in words[1:]):
            continue

        def scale(match):
            length = float(match.group(2))
            return f"{match.group(1)}={scaled_length(length, factor):.6g}{match.group(3)}"

        lines[index], count = LENGTH.subn(scale, line)
        if count != 1:
            raise ValueError(f"resistor without exactly one length: {line}")
        scaled += 1
    if not found:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    if scaled == 0:
        raise ValueError(f"no {RESISTOR} inside {cell}")
    return "\n".join(lines) + "\n", scaled


def taus(log):
    values = []
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            values.append(float(match.group(1)))
    return values


def without_subcircuit(netlist, cell):
    """The netlist with the named subcircuit taken out, and whether it was there."""
    kept, inside, found = [], False, False
    for line in join_continuations(netlist.splitlines()):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
            continue
        if inside:
            if keyword == ".ends":
                inside = False
            continue
        kept.append(line)
    if inside:
        raise ValueError(f"subcircuit {cell} has no .ends")
    return "\n".join(kept) + "\n", found


def prepare_tempco(folder, temperature):
    """The corner's netlist with the leak OTA's resistors scaled, and the run folder's ngspice settings.

    The tile's flat extraction is taken out when the netlist holds it, because
    ngspice keeps the first of two definitions and the tile's resistors carry
    no mark of the block they came from. The deck's own lif_neuron.spice then
    joins the scaled leaves.
    """
    factor = resistance_factor(temperature)
    netlist, _ = without_subcircuit(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "lif_neuron")
    netlist, count = scale_leak_resistors(netlist, factor)
    (folder / "cells_tempco.spice").write_text(netlist)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    return factor, count


def leak_deck(header, vdd):
    """The leak bench's lines on the scaled netlist, its includes taken from the project's root."""
    title, *body = (ROOT / "benches" / "leak.sp").read_text().splitlines()
    body = [re.sub(r"^\.include\s+(\S+)", lambda m: f".include {ROOT / m.group(1)}", line) for line in body]
    return [title, f".include {header}", f".param vdd={vdd}", ".include cells_tempco.spice", *body]


def main():
    header = os.environ["SIGNOFF_HEADER"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    factor, count = prepare_tempco(folder, temperature)

    # the leak deck, on the scaled netlist
    (folder / "tempco.sp").write_text("\n".join(leak_deck(header, vdd)) + "\n")

    run = subprocess.run(["ngspice", "-b", "tempco.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "tempco.log").write_text(run.stdout + run.stderr)
    values = taus(run.stdout)
    if run.returncode != 0 or len(values) != 2:
        print(f"leak_tempco: ngspice exit {run.returncode}, {len(values)} tau values, see tempco.log")
        return 1

    print(f"resistor_factor = {factor:.5f}")
    print(f"resistors_scaled = {count}")
    for value in values:
        print(f"tau_us = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
