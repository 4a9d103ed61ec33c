#!/usr/bin/env python3
"""EKV parameters of the leak OTA's devices and the OTA's closed-form bounds."""

import argparse
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# Drawn sizes in um, the same as in cells/leak_ota.sch
PAIR_W = 12.0
PAIR_L = 4.0
LOAD_W = 80.0
LOAD_L = 2.0
DIFFUSION = 0.29

# Leak OTA targets
MEMBRANE_C = 2e-12
LEAK_TAU = 1e-6
TAIL_CURRENT = 0.5e-6
E_LEAK = 0.9
RIPPLE = 0.1
# Drawn degeneration per side, two 0.69 x 45 um res_xhigh_po_0p69 in series
DEGENERATION_R = 284e3

# Leak trim: the drawn range of R against the untrimmed R, code 31 to code 0
TRIM_SPAN = (0.526, 1.75)

# The membrane's four MIM units and one degeneration body, simulated at each
# corner's resistor and capacitor section of the kit's library
MIM_SIDE = 15.64
MIM_UNITS = 4
STRIP_LENGTH = 45.0
PASSIVE_SECTIONS = {"tt": "tt", "ss": "hh", "ff": "ll"}

# res_xhigh_po's temperature coefficient about 25 C, which ngspice drops
XHIGH_PO_TC1 = -2.47e-3
XHIGH_PO_TC2 = 2.7e-6

# Corner name: (temperature in C, supply in V)
CORNERS = {"tt": (27.0, 1.8), "ss": (0.0, 1.62), "ff": (85.0, 1.98)}

SWEEP_STEP = 0.005
MIN_SWEEP_POINTS = 40

# The gm/ID plateau is taken as the points within this fraction of its
# maximum, and it must span enough decades of current to be weak inversion.
WEAK_BAND = 0.10
WEAK_MIN_POINTS = 8
WEAK_MIN_DECADES = 1.0

# Points under this multiple of the lowest current are the junction
# leakage floor, where the current may wander and is not used.
LEAKAGE_FLOOR = 10.0

STRONG_BAND = 0.05
STRONG_MIN_POINTS = 8
STRONG_MIN_IC = 3.0

REPOSITORY = Path(__file__).resolve().parent.parent


class ExtractionError(Exception):
    """Base of every failure of the extraction."""


class SweepError(ExtractionError):
    """A sweep file or array that cannot be used as it is."""


class FitError(ExtractionError):
    """A sweep that reads well but does not show the region a fit needs."""


class SimulationError(ExtractionError):
    """ngspice did not produce a sweep."""


@dataclass
class Device:
    name: str
    polarity: str
    width: float
    length: float


@dataclass
class EkvParameters:
    n: float
    beta: float
    vt0: float
    mu_cox: float
    gm_over_id_max: float


DEVICES = {
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "n", PAIR_W, PAIR_L),
    "pfet_01v8": Device("pfet_01v8", "p", LOAD_W, LOAD_L),
}


def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + KELVIN) / CHARGE


# Sweep files

def read_sweep(path):
    """Return (vgs, id) from an ngspice wrdata file with vector names."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such sweep file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise SweepError(f"{path}: empty sweep file")

    header = lines[0]
    for column in ("vgs", "id"):
        if column not in header:
            raise SweepError(f"{path}: no column '{column}' in header {header}")
    if len(lines) < 2:
        raise SweepError(f"{path}: header but no data")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise SweepError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise SweepError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    return data[:, header.index("vgs")], data[:, header.index("id")]


def check_sweep(vgs, current):
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.ndim != 1 or vgs.shape != current.shape:
        raise SweepError(f"vgs and id differ in shape: {vgs.shape} and {current.shape}")
    if len(vgs) < MIN_SWEEP_POINTS:
        raise SweepError(f"sweep has {len(vgs)} points, at least {MIN_SWEEP_POINTS} needed")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise SweepError("sweep contains NaN or infinite values")
    if np.any(np.diff(vgs) <= 0):
        raise SweepError("gate voltage is not strictly increasing")
    if np.any(current <= 0):
        raise SweepError("drain current is zero or of the wrong sign")

    above_floor = current[1:] > LEAKAGE_FLOOR * current.min()
    falling = np.diff(current) <= 0
    if np.any(falling & above_floor):
        where = vgs[1:][falling & above_floor][0]
        raise SweepError(f"drain current falls at vgs = {where:.3f} V")
    return vgs, current


# EKV model (bulk-referenced, saturation)

def specific_current(n, beta, ut):
    return 2.0 * n * beta * ut**2


def ekv_current(vg, n, beta, vt0, ut, vs=0.0):
    x = (np.asarray(vg) - vt0 - n * vs) / (2.0 * n * ut)
    return specific_current(n, beta, ut) * np.logaddexp(0.0, x) ** 2


def ekv_gate_voltage(current, n, beta, vt0, ut, vs=0.0):
    root = math.sqrt(current / specific_current(n, beta, ut))
    log_expm1 = root + math.log(-math.expm1(-root))
    return vt0 + n * vs + 2.0 * n * ut * log_expm1


def ekv_source_voltage(current, vg, n, beta, vt0, ut):
    """Source voltage of a saturated device whose gate is at vg, bulk at 0."""
    root = math.sqrt(current / specific_current(n, beta, ut))
    log_expm1 = root + math.log(-math.expm1(-root))
    return (vg - vt0) / n - 2.0 * ut * log_expm1


def ekv_gm(current, n, beta, ut):
    root = math.sqrt(current / specific_current(n, beta, ut))
    return current * (1.0 - math.exp(-root)) / (root * n * ut)


# Fits

def run_around(mask, index):
    """First and last index of the unbroken run of True in mask that holds index."""
    start = index
    while start > 0 and mask[start - 1]:
        start -= 1
    stop = index
    while stop < len(mask) - 1 and mask[stop + 1]:
        stop += 1
    return start, stop


def slope_factor(vgs, current, ut):
    """n from the weak-inversion maximum of gm/ID.

    The method is that of Lab Report, Neuromorphic VLSI Systems, TU Dresden,
    Section 2.1.1.
    """
    vgs, current = check_sweep(vgs, current)
    gm_over_id = np.gradient(np.log(current), vgs)

    usable = current > LEAKAGE_FLOOR * current.min()
    peak = np.argmax(np.where(usable, gm_over_id, -np.inf))
    maximum = gm_over_id[peak]
    if maximum <= 0:
        raise FitError("gm/ID has no positive maximum")

    plateau = usable & (gm_over_id >= (1.0 - WEAK_BAND) * maximum)
    start, stop = run_around(plateau, peak)
    points = stop - start + 1
    decades = math.log10(current[stop] / current[start])
    if points < WEAK_MIN_POINTS or decades < WEAK_MIN_DECADES:
        raise FitError(
            f"too few weak-inversion points: {points} points over {decades:.1f} decades "
            f"(need {WEAK_MIN_POINTS} over {WEAK_MIN_DECADES:.0f})")
    return 1.0 / (ut * maximum), maximum


def strong_inversion_fit(vgs, current, n, ut):
    """beta and VT0 from the straight part of sqrt(ID) against VG.

    Lab Report, Neuromorphic VLSI Systems, TU Dresden, Section 2.1.2, with a
    least-squares line over the steepest stretch instead of two points.
    """
    vgs, current = check_sweep(vgs, current)
    root = np.sqrt(current)
    slope = np.gradient(root, vgs)
    peak = int(np.argmax(slope))
    window = slope >= (1.0 - STRONG_BAND) * slope[peak]
    start, stop = run_around(window, peak)
    if stop - start + 1 < STRONG_MIN_POINTS:
        raise FitError(f"only {stop - start + 1} points on the straight part of sqrt(ID)")

    m, b = np.polyfit(vgs[start:stop + 1], root[start:stop + 1], 1)
    if m <= 0:
        raise FitError("sqrt(ID) does not rise with the gate voltage")
    beta = 2.0 * n * m**2
    vt0 = -b / m

    lowest_ic = current[start] / specific_current(n, beta, ut)
    if lowest_ic < STRONG_MIN_IC:
        raise FitError(
            f"sweep does not reach strong inversion: inversion coefficient {lowest_ic:.1f} "
            f"at the fit's lower end, at least {STRONG_MIN_IC} needed")
    return beta, vt0


def extract(vgs, current, width, length, ut):
    n, maximum = slope_factor(vgs, current, ut)
    beta, vt0 = strong_inversion_fit(vgs, current, n, ut)
    return EkvParameters(n, beta, vt0, beta * length / width, maximum)


# Leak OTA bounds
# Closed-form first sizing in the manner of Lab Report, Neuromorphic VLSI
# Systems, TU Dresden, Section 4, with the pair degenerated.

@dataclass
class LeakBounds:
    gm_target: float
    gm_pair: float
    resistance: float
    gm_at_drawn_r: float
    linear_range: float
    vs_pair: float
    vgs_pair: float
    tail_headroom: float
    vsg_load: float
    rail: float
    drain_headroom: float


def leak_bounds(pair, load, ut, vdd):
    drain_current = TAIL_CURRENT / 2.0
    gm_target = MEMBRANE_C / LEAK_TAU
    gm_pair = ekv_gm(drain_current, pair.n, pair.beta, ut)
    resistance = (1.0 / gm_target - 1.0 / gm_pair) / pair.n
    if resistance <= 0:
        raise FitError(f"pair gm of {gm_pair * 1e6:.2f} uS cannot reach {gm_target * 1e6:.2f} uS")
    gm_at_drawn_r = 1.0 / (1.0 / gm_pair + pair.n * DEGENERATION_R)

    # The pair sits in the substrate, so its source is solved against the
    # bulk. V_GS then carries the body effect and the tail node is one I*R
    # below the source.
    vs_pair = ekv_source_voltage(drain_current, E_LEAK, pair.n, pair.beta, pair.vt0, ut)
    vgs_pair = E_LEAK - vs_pair
    tail_headroom = E_LEAK - vgs_pair - drain_current * resistance

    vsg_load = ekv_gate_voltage(drain_current, load.n, load.beta, abs(load.vt0), ut)
    rail = vdd - RIPPLE
    drain_headroom = rail - vsg_load - vs_pair

    return LeakBounds(gm_target, gm_pair, resistance, gm_at_drawn_r, TAIL_CURRENT / gm_target,
                      vs_pair, vgs_pair, tail_headroom, vsg_load, rail, drain_headroom)


@dataclass
class TrimNeed:
    membrane_c: float
    strip_ratio: float
    tempco_factor: float
    untrimmed_r: float
    needed_r: float
    factor: float


def tempco_factor(temperature_c):
    delta = temperature_c - 25.0
    return 1.0 + XHIGH_PO_TC1 * delta + XHIGH_PO_TC2 * delta * delta


def trim_need(pair, ut, membrane_c, strip_ratio, temperature_c):
    """R a side that brings tau to its target at this corner, against the untrimmed R there."""
    gm_pair = ekv_gm(TAIL_CURRENT / 2.0, pair.n, pair.beta, ut)
    needed_r = (LEAK_TAU / membrane_c - 1.0 / gm_pair) / pair.n
    if needed_r <= 0:
        raise FitError(f"pair gm of {gm_pair * 1e6:.2f} uS cannot reach tau {LEAK_TAU * 1e6:g} us")
    factor = tempco_factor(temperature_c)
    untrimmed_r = DEGENERATION_R * strip_ratio * factor
    return TrimNeed(membrane_c, strip_ratio, factor, untrimmed_r, needed_r, needed_r / untrimmed_r)


# Simulation

def kit_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    library = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise SimulationError(f"no model library at {library}")
    return library


def write_deck(device, corner, directory):
    temperature, vdd = CORNERS[corner]
    library = kit_library()

    area = DIFFUSION * device.width
    perimeter = 2.0 * (device.width + DIFFUSION)
    geometry = (f"L={device.length:g} W={device.width:g} nf=1 ad={area:.4g} as={area:.4g} "
                f"pd={perimeter:.4g} ps={perimeter:.4g}")
    data = directory / f"{device.name}.dat"

    if device.polarity == "n":
        circuit = [
            f"Vd d 0 {vdd}",
            "Vgs g 0 0",
            f"Xm d g 0 0 sky130_fd_pr__{device.name} {geometry}",
        ]
        current = "-i(Vd)"
        gate = "v(g)"
    else:
        circuit = [
            f"Vs s 0 {vdd}",
            "Vgs s g 0",
            "Vd d 0 0",
            f"Xm d g s s sky130_fd_pr__{device.name} {geometry}",
        ]
        current = "i(Vd)"
        gate = "v(s) - v(g)"

    deck = [
        f"* {device.name} transfer sweep at {corner}",
        f".lib {library} {corner}",
        f".temp {temperature:g}",
        *circuit,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc Vgs 0 {vdd} {SWEEP_STEP}",
        f"let vgs = {gate}",
        f"let id = {current}",
        f"wrdata {data} vgs id",
        ".endc",
        ".end",
    ]
    path = directory / f"{device.name}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path, data


def simulate(device, corner, directory):
    directory.mkdir(parents=True, exist_ok=True)
    deck, data = write_deck(device, corner, directory)
    if data.exists():
        data.unlink()
    log = directory / f"{device.name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=output,
                                stderr=subprocess.STDOUT, cwd=directory)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {deck}, see {log}")
    if not data.is_file():
        raise SimulationError(f"ngspice wrote no sweep for {deck}, see {log}")
    return data


def passive_deck(corner, directory):
    """One degeneration body at 1 V and the membrane charged by 1 uA for 1 us."""
    temperature, _ = CORNERS[corner]
    library = kit_library()
    mim = f"sky130_fd_pr__cap_mim_m3_1 W={MIM_SIDE:g} L={MIM_SIDE:g} MF=1"
    deck = [
        f"* leak passives at the {corner} corner's resistor and capacitor section",
        f".lib {library} {PASSIVE_SECTIONS[corner]}",
        f".temp {temperature:g}",
        "Vr top 0 1",
        f"Xr top 0 0 sky130_fd_pr__res_xhigh_po_0p69 L={STRIP_LENGTH:g}",
        "Ic 0 plate 1u",
        *[f"Xc{unit} plate 0 {mim}" for unit in range(MIM_UNITS)],
        ".control",
        "set num_threads=1",
        "tran 10n 1u 0 10n uic",
        "meas tran plate_end find v(plate) at=1u",
        "meas tran strip_current find i(Vr) at=1u",
        "let strip_r = -1 / strip_current",
        "let membrane_c = 1e-6 * 1e-6 / plate_end",
        "echo \"strip_r = $&strip_r\"",
        "echo \"membrane_c = $&membrane_c\"",
        ".endc",
        ".end",
    ]
    path = directory / "passives.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def simulate_passives(corner, directory):
    directory.mkdir(parents=True, exist_ok=True)
    deck = passive_deck(corner, directory)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=directory)
    (directory / "passives.log").write_text(result.stdout + result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        if name.strip() in ("strip_r", "membrane_c"):
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise SimulationError(f"unreadable {line!r} in {directory / 'passives.log'}") from None
    if result.returncode != 0 or sorted(values) != ["membrane_c", "strip_r"]:
        raise SimulationError(f"ngspice gave no passives, see {directory / 'passives.log'}")
    if not all(math.isfinite(value) and value > 0 for value in values.values()):
        raise SimulationError(f"passives out of range: {values}")
    return values["strip_r"], values["membrane_c"]


# Report

def report(corner, parameters, bounds, trim=None):
    temperature, vdd = CORNERS[corner]
    lines = [f"EKV parameters at {corner} ({temperature:g} C, {vdd:g} V)"]
    lines.append(f"{'device':<15}{'W/L':>8}{'n':>8}{'mu*Cox':>15}{'VT0':>10}")
    for name, device in DEVICES.items():
        fit = parameters[name]
        sign = 1.0 if device.polarity == "n" else -1.0
        lines.append(f"{name:<15}{device.width:>5g}/{device.length:<2g}{fit.n:>8.3f}"
                     f"{fit.mu_cox * 1e6:>9.1f} uA/V2{sign * fit.vt0:>8.3f} V")

    lines.append("")
    lines.append(f"Leak OTA at {TAIL_CURRENT * 1e6:g} uA tail, "
                 f"{MEMBRANE_C * 1e12:g} pF and {LEAK_TAU * 1e6:g} us")
    rows = [
        ("gm_target_us", bounds.gm_target * 1e6, "uS"),
        ("gm_pair_us", bounds.gm_pair * 1e6, "uS"),
        ("degeneration_r_kohm", bounds.resistance * 1e-3, "kOhm"),
        ("gm_at_drawn_r_us", bounds.gm_at_drawn_r * 1e6, "uS"),
        ("linear_range_v", bounds.linear_range, "V"),
        ("vs_pair_v", bounds.vs_pair, "V"),
        ("vgs_pair_v", bounds.vgs_pair, "V"),
        ("tail_headroom_v", bounds.tail_headroom, "V"),
        ("vsg_load_v", bounds.vsg_load, "V"),
        ("rail_trough_v", bounds.rail, "V"),
        ("drain_headroom_v", bounds.drain_headroom, "V"),
    ]
    for name, value, unit in rows:
        lines.append(f"{name} = {value:.4g} {unit}")

    if trim is not None:
        lines.append("")
        lines.append(f"Leak trim at {corner}, with the resistors' temperature coefficient put back")
        rows = [
            ("membrane_c_pf", trim.membrane_c * 1e12, "pF"),
            ("strip_r_against_tt", trim.strip_ratio, ""),
            ("tempco_factor", trim.tempco_factor, ""),
            ("untrimmed_r_kohm", trim.untrimmed_r * 1e-3, "kOhm"),
            ("needed_r_kohm", trim.needed_r * 1e-3, "kOhm"),
            ("trim_factor_needed", trim.factor, ""),
        ]
        for name, value, unit in rows:
            lines.append(f"{name} = {value:.4g} {unit}".rstrip())
        inside = TRIM_SPAN[0] <= trim.factor <= TRIM_SPAN[1]
        lines.append(f"trim_span = {TRIM_SPAN[0]:g} to {TRIM_SPAN[1]:g} "
                     f"({'covers' if inside else 'does not cover'} the factor needed)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    args = parser.parse_args(argv)

    temperature, vdd = CORNERS[args.corner]
    ut = thermal_voltage(temperature)
    directory = REPOSITORY / "build" / "ekv" / args.corner

    try:
        parameters = {}
        for name, device in DEVICES.items():
            vgs, current = read_sweep(simulate(device, args.corner, directory))
            parameters[name] = extract(vgs, current, device.width, device.length, ut)
        bounds = leak_bounds(parameters["nfet_01v8_lvt"], parameters["pfet_01v8"], ut, vdd)
        strip_r, membrane_c = simulate_passives(args.corner, directory)
        strip_tt = strip_r if args.corner == "tt" else simulate_passives("tt", directory / "tt_passives")[0]
        trim = trim_need(parameters["nfet_01v8_lvt"], ut, membrane_c, strip_r / strip_tt, temperature)
    except ExtractionError as error:
        print(f"ekv: {error}", file=sys.stderr)
        return 1

    print(report(args.corner, parameters, bounds, trim))
    return 0


if __name__ == "__main__":
    sys.exit(main())
