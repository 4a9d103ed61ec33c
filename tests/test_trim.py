"""Tests of the trim search's reading of its trials and its choice of code."""

import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY / "benches"))

import trim  # noqa: E402


def trial_line(code, rise, fall):
    return f"trial_code = {code} tau_rise = {rise} tau_fall = {fall}"


# tau = 1.4 us at code 0, falling 0.02 us a code, so 1.0 us lies at code 20
LINE = {code: 1.4 - 0.02 * code for code in range(32)}


def test_reads_each_trial_among_other_lines():
    log = "\n".join(["Circuit: leak", trial_line(0, 1.39, 1.41), "Note: no compatibility mode",
                     trial_line(31, 0.78, 0.8)])
    assert trim.read_trials(log) == {0: (1.39, 1.41), 31: (0.78, 0.8)}


def test_prediction_meets_the_target_on_a_straight_line():
    trials = {0: (LINE[0], LINE[0]), 31: (LINE[31], LINE[31])}
    assert trim.predicted_code(trials) == 20


def test_prediction_is_clamped_to_the_codes():
    trials = {0: (0.9, 0.9), 31: (0.6, 0.6)}
    assert trim.predicted_code(trials) == 0
    trials = {0: (2.4, 2.4), 31: (1.5, 1.5)}
    assert trim.predicted_code(trials) == 31


def test_nearest_code_uses_the_mean_of_rise_and_fall():
    # code 20 has the nearer rise, code 21 the nearer mean
    trials = {19: (1.03, 1.03), 20: (1.0, 1.08), 21: (0.99, 1.0)}
    assert trim.nearest_code(trials) == 21


@pytest.mark.parametrize("order", [[19, 20, 21], [21, 20, 19], [20, 21, 19]])
def test_nearest_code_does_not_depend_on_the_order_of_trials(order):
    lines = [trial_line(code, LINE[code] + 0.001, LINE[code] - 0.001) for code in order]
    trials = trim.read_trials("\n".join(lines))
    assert trim.nearest_code(trials) == 20


def test_a_rising_tau_is_refused():
    trials = {0: (0.8, 0.8), 31: (1.3, 1.3)}
    with pytest.raises(ValueError):
        trim.predicted_code(trials)


@pytest.mark.parametrize("line", [
    "trial_code = 5 tau_rise = 1.0",
    "trial_code = 5 tau_rise = nan tau_fall = 1.0",
    "trial_code = five tau_rise = 1.0 tau_fall = 1.0",
    "trial_code = 40 tau_rise = 1.0 tau_fall = 1.0",
    "trial_code = 5 tau_rise = -1.0 tau_fall = 1.0",
])
def test_a_garbled_trial_is_refused(line):
    with pytest.raises(ValueError):
        trim.read_trials(line)


def test_one_code_with_two_answers_is_refused():
    log = "\n".join([trial_line(3, 1.2, 1.2), trial_line(3, 1.1, 1.1)])
    with pytest.raises(ValueError):
        trim.read_trials(log)


def test_no_trials_is_refused():
    with pytest.raises(ValueError):
        trim.nearest_code(trim.read_trials("Circuit: leak\n"))


def test_untrimmed_code_is_read_from_the_references():
    assert trim.untrimmed_code() == 19
    assert trim.untrimmed_code(".param leak_trim_code = 7\n") == 7


@pytest.mark.parametrize("text", ["", ".param leak_trim_code = 7\n.param leak_trim_code = 8\n",
                                  ".param leak_trim_code = 40\n"])
def test_untrimmed_code_refuses_none_two_or_out_of_range(text):
    with pytest.raises(ValueError):
        trim.untrimmed_code(text)


def test_main_refuses_unknown_arguments(capsys):
    assert trim.main(["sweeps"]) == 2
    assert "unknown arguments" in capsys.readouterr().out
