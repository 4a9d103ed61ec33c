"""Leak trim search: the leak bench over the trim codes, with the resistors' coefficient put back."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import leak_tempco

CODES = 32
TARGET_US = 1.0

ROOT = Path(__file__).resolve().parent.parent
UNTRIMMED = re.compile(r"^\.param\s+leak_trim_code\s*=\s*(\d+)\s*$", re.MULTILINE)

TRIAL = re.compile(r"^\s*trial_code\s*=\s*(\S+)\s+tau_rise\s*=\s*(\S+)\s+tau_fall\s*=\s*(\S+)\s*$")


def read_trials(log):
    """Each trial's code and its rising and falling tau, from the deck's log."""
    trials = {}
    for line in log.splitlines():
        if not line.lstrip().startswith("trial_code"):
            continue
        match = TRIAL.match(line)
        if not match:
            raise ValueError(f"unreadable trial line: {line!r}")
        code = int(match.group(1))
        rise, fall = float(match.group(2)), float(match.group(3))
        if not 0 <= code < CODES:
            raise ValueError(f"trial code {code} outside 0 to {CODES - 1}")
        if not (math.isfinite(rise) and math.isfinite(fall) and rise > 0 and fall > 0):
            raise ValueError(f"trial code {code} has no usable tau: {line!r}")
        if code in trials and trials[code] != (rise, fall):
            raise ValueError(f"trial code {code} printed twice with different tau")
        trials[code] = (rise, fall)
    return trials


def mean_tau(trial):
    return (trial[0] + trial[1]) / 2.0


def predicted_code(trials, target=TARGET_US):
    """Code where a straight line through the lowest and highest trial codes meets the target.

    tau falls with the code, and is close to linear in it, because each step takes
    the same resistance out of 1/Gm = 1/gm + n R.
    """
    if len(trials) < 2:
        raise ValueError("a prediction needs two trial codes")
    low, high = min(trials), max(trials)
    tau_low, tau_high = mean_tau(trials[low]), mean_tau(trials[high])
    if tau_high >= tau_low:
        raise ValueError(f"tau does not fall from code {low} ({tau_low:.4g} us) to {high} ({tau_high:.4g} us)")
    code = low + (tau_low - target) * (high - low) / (tau_low - tau_high)
    return min(max(int(math.floor(code + 0.5)), 0), CODES - 1)


def nearest_code(trials, target=TARGET_US):
    """Code whose mean tau lies nearest the target; the lower code wins a tie."""
    if not trials:
        raise ValueError("no trial codes")
    return min(sorted(trials), key=lambda code: abs(mean_tau(trials[code]) - target))


def control(codes):
    """The leak bench's measurement for each code in turn, one line a trial."""
    lines = [
        ".control",
        "set num_threads=1",
        "save v(xneuron.vmem) v(spike) v(e_leak)",
        f"foreach code {' '.join(str(code) for code in codes)}",
        "  alterparam leak_trim_code=$code",
        "  reset",
        "  tran 5n 45u",
        "  meas tran rest_low_$code avg v(xneuron.vmem) from=4u to=5u",
        "  meas tran rest_high_$code avg v(xneuron.vmem) from=24u to=25u",
        "  meas tran rest_end_$code avg v(xneuron.vmem) from=44u to=45u",
        "  meas tran spike_peak_$code max v(spike) from=1u to=45u",
        "  let rest_low = rest_low_$code",
        "  let rest_high = rest_high_$code",
        "  let rest_end = rest_end_$code",
        "  if (abs(rest_low - 0.875) > 0.05) | (abs(rest_high - 0.925) > 0.05) | (spike_peak_$code > 0.8)",
        "    echo \"trim: no proper rest at code $code, vmem $&rest_low $&rest_high V\"",
        "    quit 1",
        "  end",
        "  let rise_20 = rest_low + 0.2 * (rest_high - rest_low)",
        "  let rise_80 = rest_low + 0.8 * (rest_high - rest_low)",
        "  let fall_20 = rest_high - 0.2 * (rest_high - rest_end)",
        "  let fall_80 = rest_high - 0.8 * (rest_high - rest_end)",
        "  meas tran t_rise_20_$code when v(xneuron.vmem)=$&rise_20 rise=1 from=5u",
        "  meas tran t_rise_80_$code when v(xneuron.vmem)=$&rise_80 rise=1 from=5u",
        "  meas tran t_fall_20_$code when v(xneuron.vmem)=$&fall_20 fall=1 from=25u",
        "  meas tran t_fall_80_$code when v(xneuron.vmem)=$&fall_80 fall=1 from=25u",
        "  let tau_rise = (t_rise_80_$code - t_rise_20_$code) / ln(4) * 1e6",
        "  let tau_fall = (t_fall_80_$code - t_fall_20_$code) / ln(4) * 1e6",
        "  echo \"trial_code = $code tau_rise = $&tau_rise tau_fall = $&tau_fall\"",
        "end",
        ".endc",
        ".end",
    ]
    return lines


def run_trials(folder, header, vdd, codes, name):
    """One ngspice run of the leak bench's circuit over the given codes."""
    deck = leak_tempco.leak_deck(header, vdd)
    ends = [index for index, line in enumerate(deck) if line.strip().lower() == ".control"]
    if not ends:
        raise ValueError("benches/leak.sp has no .control section")
    deck = deck[:ends[0]] + control(codes)
    (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")

    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    trials = read_trials(run.stdout)
    if run.returncode != 0 or sorted(trials) != sorted(set(codes)):
        raise RuntimeError(f"ngspice exit {run.returncode}, trials {sorted(trials)} of {sorted(set(codes))}, "
                           f"see {name}.log")
    return trials


def untrimmed_code(text=None):
    """The untrimmed code, as the benches' references set it."""
    if text is None:
        text = (ROOT / "benches" / "references.spice").read_text()
    found = UNTRIMMED.findall(text)
    if len(found) != 1:
        raise ValueError(f"references hold {len(found)} settings of leak_trim_code, not one")
    code = int(found[0])
    if not 0 <= code < CODES:
        raise ValueError(f"untrimmed code {code} outside 0 to {CODES - 1}")
    return code


def search(folder, header, vdd, temperature):
    """The trim search at one corner: the resistor factor, every trial and the chosen code.

    Runs both ends of the range and the untrimmed code, then the predicted code
    and its neighbours, on the leak bench with the coefficient put back.
    Raises RuntimeError or ValueError when a run fails.
    """
    factor, _ = leak_tempco.prepare_tempco(folder, temperature)
    span = sorted({0, untrimmed_code(), CODES - 1})
    trials = run_trials(folder, header, vdd, span, "span")
    guess = predicted_code({code: trials[code] for code in (0, CODES - 1)})
    around = [code for code in (guess - 1, guess, guess + 1) if 0 <= code < CODES and code not in trials]
    if around:
        trials.update(run_trials(folder, header, vdd, around, "search"))
    return factor, trials, nearest_code(trials)


def sweep(folder, header, vdd, temperature, codes=range(CODES)):
    """Rising and falling tau at every given code at one corner, with the coefficient put back."""
    factor, _ = leak_tempco.prepare_tempco(folder, temperature)
    return factor, run_trials(folder, header, vdd, list(codes), "sweep")


def print_search(folder, header, vdd, temperature):
    try:
        factor, trials, code = search(folder, header, vdd, temperature)
    except (RuntimeError, ValueError) as error:
        print(f"trim: {error}")
        return 1

    print(f"resistor_factor = {factor:.5f}")
    print(f"tau_code0_us = {mean_tau(trials[0]):.5g}")
    print(f"tau_code31_us = {mean_tau(trials[CODES - 1]):.5g}")
    print(f"tau_untrimmed_us = {mean_tau(trials[untrimmed_code()]):.5g}")
    print(f"trim_code = {code}")
    print(f"tau_us = {trials[code][0]:.5g}")
    print(f"tau_us = {trials[code][1]:.5g}")
    return 0


def print_sweep(folder, header, vdd, temperature):
    try:
        factor, trials = sweep(folder, header, vdd, temperature)
    except (RuntimeError, ValueError) as error:
        print(f"trim sweep: {error}")
        return 1

    print(f"resistor_factor = {factor:.5f}")
    for code in sorted(trials):
        print(f"tau_code{code}_rise_us = {trials[code][0]:.5g}")
        print(f"tau_code{code}_fall_us = {trials[code][1]:.5g}")
    print(f"nearest_code = {nearest_code(trials)}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["sweep"]):
        print(f"trim: unknown arguments {argv}; give none for the search, or sweep for every code")
        return 2

    header = os.environ["SIGNOFF_HEADER"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    if argv == ["sweep"]:
        return print_sweep(folder, header, vdd, temperature)
    return print_search(folder, header, vdd, temperature)


if __name__ == "__main__":
    sys.exit(main())
