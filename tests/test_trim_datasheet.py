"""Tests of the datasheet's Leak trim section: the sweep's logs, the record and the register's note."""

import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY / "doc"))

import datasheet  # noqa: E402

CASES = REPOSITORY / "tests" / "cases"


def sweep_log(path, start, step, skip=()):
    """A sweep log with tau falling linearly from start, rise 1% above and fall 1% below the line."""
    lines = ["resistor_factor = 0.99507"]
    for code in range(32):
        if code in skip:
            continue
        tau = start - step * code
        lines += [f"tau_code{code}_rise_us = {tau * 1.01:.5g}", f"tau_code{code}_fall_us = {tau * 0.99:.5g}"]
    lines.append("nearest_code = 0")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def sweeps(tmp_path):
    corners = {"tt": (1.54, 0.0248), "ss_cold": (2.05, 0.034), "ff_hot": (1.09, 0.0155)}
    return {corner: datasheet.trim_sweep(sweep_log(tmp_path / f"trim_sweep_{corner}.log", *line))
            for corner, line in corners.items()}


def test_sweep_reads_every_code(sweeps):
    assert sorted(sweeps["tt"]) == list(range(32))
    assert sweeps["tt"][0] == pytest.approx((1.54 * 1.01, 1.54 * 0.99), rel=1e-4)


def test_sweep_with_a_missing_code_is_refused(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="lacks codes"):
        datasheet.trim_sweep(sweep_log(tmp_path / "sweep.log", 1.54, 0.0248, skip=(17,)))


def test_sweep_with_a_code_printed_twice_is_refused(tmp_path):
    path = sweep_log(tmp_path / "sweep.log", 1.54, 0.0248)
    path.write_text(path.read_text() + "tau_code3_rise_us = 1.2\n")
    with pytest.raises(datasheet.DatasheetError, match="twice"):
        datasheet.trim_sweep(path)


def test_a_missing_sweep_or_record_is_an_error(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.trim_sweep(tmp_path / "absent.log")
    with pytest.raises(datasheet.DatasheetError, match="make trim"):
        datasheet.trim_record(tmp_path / "absent.txt")


def test_register_note_absent_is_said_plainly(tmp_path):
    text = datasheet.register_timing(tmp_path / "trim_register.rst")
    assert "not given yet" in text


def test_register_note_without_timing_is_cited_by_title():
    text = datasheet.register_timing(CASES / "trim_register_untimed.rst")
    assert text == "The write timing of the trim register is given in the note Trim register."


def test_register_timing_section_becomes_markdown():
    text = datasheet.register_timing(CASES / "trim_register_note.rst")
    assert text.startswith("From the note Trim register:")
    assert "`clk`" in text and "``" not in text
    assert "| Parameter | Value | Unit |" in text
    assert "| setup | 5 | ns |" in text
    assert "rst_n" not in text and "Not part of the timing" not in text


def test_section_holds_the_span_the_search_and_the_spread(sweeps):
    record = datasheet.trim_record(CASES / "trim_spread_record.txt")
    text = datasheet.trim_section(sweeps, record, "Register text.")
    assert text.startswith("## Leak trim")
    # the nearest code at tt: 1.54 - 0.0248 * code = 1.0 at code 21.8
    assert "| tt | 1.540 | 1.069 | 0.771 | 22 |" in text
    assert "meets 1.0 us at code 21.8 and the search measures codes 21, 22, 23" in text
    assert "At tt, draw 3 lies outside 0.95 to 1.05 us" in text
    assert "The record holds no run at ss_cold, ff_hot." in text
    assert "commit 0123abc" in text
    assert text.rstrip().endswith("Register text.")


def test_plot_is_written(sweeps, tmp_path):
    datasheet.plot_trim(tmp_path / "trim.png", sweeps)
    assert (tmp_path / "trim.png").stat().st_size > 1000
