"""Tests of the datasheet's power-up section."""

import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases"
sys.path.insert(0, str(REPOSITORY / "doc"))

import datasheet  # noqa: E402
import model_bench  # noqa: E402


def test_figures_are_read_from_the_run_log():
    figures = datasheet.power_up(CASES / "power_up_run.log")
    assert figures["spike_peak_v"] == pytest.approx(0.934224)
    assert figures["spike_gone_at_us"] == pytest.approx(1.0303)


def test_section_states_the_iref_condition_and_when_spike_is_valid():
    text = datasheet.power_up_section(datasheet.power_up(CASES / "power_up_run.log"))
    assert text.startswith("## Power-up")
    assert "iref is already at 0.5 uA when the ramp starts" in text
    assert "valid only once it has been low with the rail up" in text
    assert "already does" not in text
    assert "from 0.62 us to 1.03 us" in text and "peaking at 0.93 V" in text
    assert 'run "power up"' in text


def test_a_missing_figure_fails(tmp_path):
    log = tmp_path / "power_up.log"
    log.write_text((CASES / "power_up_run.log").read_text().replace("vmem_after_ramp_v = 0.893647\n", ""))
    with pytest.raises(model_bench.BenchError, match="vmem_after_ramp_v"):
        datasheet.power_up(log)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="power_up"):
        datasheet.power_up(tmp_path / "absent.log")
