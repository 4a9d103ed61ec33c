"""Spread of the leak tau over mismatch draws, before and after the trim search, from make trim's runs."""

import argparse
import math
import re
import statistics
import sys
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import trim

WINDOW_US = (0.95, 1.05)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ROW = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
HEADER_KEYS = ("commit", "command", "date", "run time")
TITLE = re.compile(r"^Leak trim over mismatch at (\S+), (\d+) draws$")
CORNER_ORDER = ("tt", "ss_cold", "ff_hot")
TABLE_HEADER = "sample  before_us  code  rise_us  fall_us  after_us"


@dataclass(frozen=True)
class Draw:
    sample: int
    before: float
    code: int
    rise: float
    fall: float

    @property
    def after(self):
        return (self.rise + self.fall) / 2.0

    def inside(self, window=WINDOW_US):
        return all(window[0] <= tau <= window[1] for tau in (self.rise, self.fall))


# Reading the runs

def read_figures(text):
    """Every 'name = number' line of a command log, in order, by name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        figures.setdefault(match.group(1), []).append(value)
    return figures


def figure_values(figures, name, count):
    values = figures.get(name, [])
    if len(values) != count:
        raise ValueError(f"{name} printed {len(values)} times, not {count}")
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{name} is not finite: {values}")
    return values


def taus(figures, name, count=1):
    values = figure_values(figures, name, count)
    if not all(value > 0 for value in values):
        raise ValueError(f"{name} is not positive: {values}")
    return values


def read_draw(sample, text):
    """One draw from the trim bench's command log; ValueError when the run gave no trimmed result."""
    figures = read_figures(text)
    before = taus(figures, "tau_untrimmed_us")[0]
    code = figure_values(figures, "trim_code", 1)[0]
    if code != int(code) or not 0 <= code < trim.CODES:
        raise ValueError(f"trim_code {code:g} is not a code from 0 to {trim.CODES - 1}")
    rise, fall = taus(figures, "tau_us", 2)
    return Draw(sample, before, int(code), rise, fall)


def read_run(folder, corner, samples):
    """Every draw of a signoff sim run with --samples, and the draws that failed with their reasons.

    signoff sim puts each sample's command log in CORNER_sample_N/ under the bench's folder,
    numbered from 1. A sample folder beyond the count means the folder holds another run.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"no run folder {folder}")
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    found = {int(match.group(1)) for path in folder.iterdir() if (match := pattern.match(path.name))}
    extra = sorted(found - set(range(1, samples + 1)))
    if extra:
        raise ValueError(f"{folder} holds samples {extra} beyond the {samples} asked for")

    draws, failed = [], []
    for sample in range(1, samples + 1):
        log = folder / f"{corner}_sample_{sample}" / "command.log"
        if not log.exists():
            failed.append((sample, f"no {log}"))
            continue
        try:
            draws.append(read_draw(sample, log.read_text()))
        except ValueError as error:
            failed.append((sample, f"{error}, see {log}"))
    return draws, failed


def read_notes(path):
    """The commit, command and times that make trim notes around its run."""
    notes = {}
    for line in Path(path).read_text().splitlines():
        key, _, value = line.partition(" ")
        if key:
            notes[key] = value.strip()
    missing = [key for key in ("commit", "changed", "command", "started", "finished") if not notes.get(key)]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    return notes


# Statistics

def spread(values):
    """Mean and 3 sigma (sample deviation) of two or more values."""
    if len(values) < 2:
        raise ValueError("a spread needs two or more draws")
    return statistics.fmean(values), 3.0 * statistics.stdev(values)


def summary(draws, window=WINDOW_US):
    return {
        "before": spread([draw.before for draw in draws]),
        "after": spread([draw.after for draw in draws]),
        "codes": sorted(Counter(draw.code for draw in draws).items()),
        "outside": [draw.sample for draw in draws if not draw.inside(window)],
    }


# The record

def spread_line(label, values):
    mean, three_sigma = values
    return (f"{label:<18}mean {mean:.4f} us  3 sigma {three_sigma:.4f} us  "
            f"range {mean - three_sigma:.4f} to {mean + three_sigma:.4f} us")


def summary_lines(draws, untrimmed, window=WINDOW_US):
    result = summary(draws, window)
    codes = ", ".join(f"{code} ({count})" for code, count in result["codes"])
    if result["outside"]:
        verdict = "draws outside: " + ", ".join(str(sample) for sample in result["outside"])
    else:
        verdict = "every trimmed draw inside"
    return [
        spread_line(f"before (code {untrimmed})", result["before"]),
        spread_line("after", result["after"]),
        f"{'codes chosen':<18}{codes}",
        f"{'window':<18}{window[0]:g} to {window[1]:g} us on rise and fall, {verdict}",
    ]


def record_text(draws, header, corner, untrimmed):
    lines = [
        f"Leak trim over mismatch at {corner}, {len(draws)} draws",
        "Written by benches/trim_spread.py (make trim) from the trim bench's sample runs.",
        "before is tau at the untrimmed code and after tau at the chosen code, each the mean of rise and fall.",
        "",
        *(f"{key:<10}{header[key]}" for key in HEADER_KEYS),
        "",
        TABLE_HEADER,
        *(f"{draw.sample:6d}  {draw.before:9.5f}  {draw.code:4d}  {draw.rise:7.5f}  {draw.fall:7.5f}  {draw.after:8.5f}"
          for draw in sorted(draws, key=lambda draw: draw.sample)),
        "",
        *summary_lines(draws, untrimmed),
    ]
    return "\n".join(lines) + "\n"


def read_record(text):
    """The header and the draws of a record that record_text wrote, its summary checked against the draws."""
    header, draws, summary_text = {}, [], []
    part = "header"
    for line in text.splitlines():
        if part == "header" and line.strip() == TABLE_HEADER:
            part = "table"
        elif part == "table":
            if not line.strip():
                part = "summary"
                continue
            match = ROW.match(line)
            if not match:
                raise ValueError(f"unreadable draw: {line!r}")
            sample, before, code, rise, fall, after = match.groups()
            draw = Draw(int(sample), float(before), int(code), float(rise), float(fall))
            if abs(draw.after - float(after)) > 1e-5:
                raise ValueError(f"draw {sample}: after {after} is not the mean of {rise} and {fall}")
            draws.append(draw)
        elif part == "summary":
            if line.strip():
                summary_text.append(line)
        else:
            for key in HEADER_KEYS:
                if line.startswith(key + " ") and line[len(key):].strip():
                    header.setdefault(key, line[len(key):].strip())
    if not draws:
        raise ValueError("the record holds no table of draws")
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise ValueError(f"the record lacks {', '.join(missing)}")

    untrimmed = re.match(r"before \(code (\d+)\)", summary_text[0]) if summary_text else None
    if not untrimmed or summary_text != summary_lines(draws, int(untrimmed.group(1))):
        raise ValueError("the record's summary does not follow from its draws")
    return header, draws


def split_sections(text):
    """Each corner's count of draws and its lines, from its title to the next title, by corner."""
    sections, current = {}, None
    for line in text.splitlines():
        match = TITLE.match(line)
        if match:
            corner = match.group(1)
            if corner in sections:
                raise ValueError(f"the record holds {corner} twice")
            current = sections[corner] = (int(match.group(2)), [line])
        elif current is None:
            raise ValueError(f"the record starts with {line!r}, not a corner's title")
        else:
            current[1].append(line)
    if not sections:
        raise ValueError("the record holds no corner")
    return sections


def read_sections(text):
    """Each corner's header and draws from a record of one or more corners, by corner."""
    result = {}
    for corner, (count, lines) in split_sections(text).items():
        header, draws = read_record("\n".join(lines))
        if len(draws) != count:
            raise ValueError(f"{corner}: the title gives {count} draws and the table {len(draws)}")
        result[corner] = (header, draws)
    return result


def corner_key(corner):
    return (CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER), corner)


def record_with_section(old_text, corner, section):
    """The record with one corner's section put in or replaced, the other corners kept as they were."""
    texts = {}
    if old_text is not None and old_text.strip():
        read_sections(old_text)
        texts = {name: "\n".join(lines) for name, (_, lines) in split_sections(old_text).items()}
    texts[corner] = section
    return "\n\n".join(texts[name].strip("\n") for name in sorted(texts, key=corner_key)) + "\n"


def run_header(notes):
    started, finished = float(notes["started"]), float(notes["finished"])
    changed = int(notes["changed"])
    return {
        "commit": notes["commit"] + (f" with {changed} files changed" if changed else ""),
        "command": notes["command"],
        "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(started)),
        "run time": f"{(finished - started) / 60:.1f} min",
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/neuron.sim.trim/spec/trim")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--notes", default="build/trim/run.txt")
    parser.add_argument("--out", default="doc/trim_spread.txt")
    args = parser.parse_args(argv)

    try:
        notes = read_notes(args.notes)
        draws, failed = read_run(args.runs, args.corner, args.samples)
    except (OSError, ValueError) as error:
        print(f"trim_spread: {error}")
        return 1

    # A failed draw voids the record, because the spread of the rest would read as the whole.
    if failed:
        for sample, reason in failed:
            print(f"trim_spread: sample {sample} failed: {reason}")
        print(f"trim_spread: {len(failed)} of {args.samples} draws failed, no record written")
        return 1

    untrimmed = trim.untrimmed_code()
    out = Path(args.out)
    section = record_text(draws, run_header(notes), args.corner, untrimmed)
    try:
        text = record_with_section(out.read_text() if out.exists() else None, args.corner, section)
    except ValueError as error:
        print(f"trim_spread: {out} is not a record that can take the {args.corner} section: {error}")
        return 1
    out.write_text(text)
    for line in summary_lines(draws, untrimmed):
        print(line)
    print(f"wrote the {args.corner} section of {args.out}")
    return 0 if not summary(draws)["outside"] else 1


if __name__ == "__main__":
    sys.exit(main())
