"""Tests of make trim's reading of the sample runs and its spread of tau."""

import shutil
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY / "benches"))

import trim_spread  # noqa: E402

CASES = REPOSITORY / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def sample_runs(folder, logs, corner="tt"):
    """A bench folder laid out as signoff sim leaves it: the plain run, then CORNER_sample_N/command.log."""
    (folder / corner).mkdir(parents=True)
    shutil.copy(CASES / "trim_draw.log", folder / corner / "command.log")
    for sample, name in enumerate(logs, start=1):
        (folder / f"{corner}_sample_{sample}").mkdir()
        if name:
            shutil.copy(CASES / name, folder / f"{corner}_sample_{sample}" / "command.log")
    return folder


# Reading one draw

def test_reads_a_draw():
    draw = trim_spread.read_draw(1, case("trim_draw.log"))
    assert (draw.before, draw.code, draw.rise, draw.fall) == (0.999, 22, 1.0047, 0.99333)
    assert draw.after == pytest.approx((1.0047 + 0.99333) / 2)
    assert draw.inside()


def test_one_tau_outside_the_window_puts_the_draw_outside():
    draw = trim_spread.read_draw(3, case("trim_draw_outside.log"))
    assert draw.after < 1.05
    assert not draw.inside()


@pytest.mark.parametrize("name, message", [
    ("trim_draw_failed.log", "tau_untrimmed_us printed 0 times"),
    ("trim_draw_one_tau.log", "tau_us printed 1 times, not 2"),
    ("trim_draw_bad_code.log", "trim_code 32"),
    ("trim_draw_nan.log", "not finite"),
])
def test_a_run_without_a_trimmed_result_is_refused(name, message):
    with pytest.raises(ValueError, match=message):
        trim_spread.read_draw(1, case(name))


# Reading the run's folder

def test_reads_every_sample_and_leaves_out_the_plain_run(tmp_path):
    folder = sample_runs(tmp_path / "trim", ["trim_draw.log", "trim_draw_slow.log", "trim_draw_outside.log"])
    draws, failed = trim_spread.read_run(folder, "tt", 3)
    assert failed == []
    assert [draw.sample for draw in draws] == [1, 2, 3]
    assert [draw.code for draw in draws] == [22, 23, 15]


def test_a_failed_or_missing_draw_is_reported_not_dropped(tmp_path):
    folder = sample_runs(tmp_path / "trim", ["trim_draw.log", "trim_draw_failed.log", None, "trim_draw_slow.log"])
    draws, failed = trim_spread.read_run(folder, "tt", 5)
    assert [draw.sample for draw in draws] == [1, 4]
    assert [sample for sample, _ in failed] == [2, 3, 5]


def test_samples_beyond_the_count_are_refused(tmp_path):
    folder = sample_runs(tmp_path / "trim", ["trim_draw.log"] * 4)
    with pytest.raises(ValueError, match="beyond"):
        trim_spread.read_run(folder, "tt", 3)


def test_a_missing_run_folder_is_refused(tmp_path):
    with pytest.raises(ValueError, match="no run folder"):
        trim_spread.read_run(tmp_path / "absent", "tt", 3)


# Statistics

def test_spread_is_the_mean_and_three_sample_sigmas():
    mean, three_sigma = trim_spread.spread([0.9, 1.0, 1.1])
    assert mean == pytest.approx(1.0)
    assert three_sigma == pytest.approx(0.3)


def test_spread_needs_two_draws():
    with pytest.raises(ValueError):
        trim_spread.spread([1.0])


def test_summary_counts_codes_and_names_draws_outside():
    draws = [trim_spread.read_draw(sample, case(name)) for sample, name in
             enumerate(["trim_draw.log", "trim_draw_slow.log", "trim_draw_outside.log", "trim_draw.log"], start=1)]
    result = trim_spread.summary(draws)
    assert result["codes"] == [(15, 1), (22, 2), (23, 1)]
    assert result["outside"] == [3]
    assert result["before"][0] == pytest.approx((0.999 * 2 + 1.0412 + 0.8702) / 4)


# The record

def test_notes_give_the_run_header():
    header = trim_spread.run_header(trim_spread.read_notes(CASES / "trim_run_notes.txt"))
    assert header["commit"] == "0123abc"
    assert header["date"] == "2023-11-14 22:13 UTC"
    assert header["run time"] == "42.0 min"


def test_notes_without_the_finish_are_refused(tmp_path):
    notes = tmp_path / "run.txt"
    notes.write_text("\n".join(case("trim_run_notes.txt").splitlines()[:-1]) + "\n")
    with pytest.raises(ValueError, match="finished"):
        trim_spread.read_notes(notes)


def test_record_reads_back_with_the_same_draws_and_summary(tmp_path):
    folder = sample_runs(tmp_path / "trim", ["trim_draw.log", "trim_draw_slow.log", "trim_draw_outside.log"])
    draws, _ = trim_spread.read_run(folder, "tt", 3)
    header = trim_spread.run_header(trim_spread.read_notes(CASES / "trim_run_notes.txt"))
    text = trim_spread.record_text(draws, header, "tt", 22)
    assert "Written by benches/trim_spread.py" in text
    assert "draws outside: 3" in text

    read_header, read_draws = trim_spread.read_record(text)
    assert read_header == header
    assert [(draw.sample, draw.code) for draw in read_draws] == [(draw.sample, draw.code) for draw in draws]
    assert trim_spread.summary(read_draws)["before"] == pytest.approx(trim_spread.summary(draws)["before"], abs=1e-5)


def test_a_record_with_a_damaged_row_is_refused(tmp_path):
    folder = sample_runs(tmp_path / "trim", ["trim_draw.log", "trim_draw_slow.log"])
    draws, _ = trim_spread.read_run(folder, "tt", 2)
    header = trim_spread.run_header(trim_spread.read_notes(CASES / "trim_run_notes.txt"))
    text = trim_spread.record_text(draws, header, "tt", 22).replace("1.00470", "1.10470")
    with pytest.raises(ValueError, match="not the mean"):
        trim_spread.read_record(text)


def test_main_writes_no_record_when_a_draw_failed(tmp_path):
    folder = sample_runs(tmp_path / "trim", ["trim_draw.log", "trim_draw_failed.log"])
    out = tmp_path / "trim_spread.txt"
    status = trim_spread.main(["--runs", str(folder), "--samples", "2", "--notes", str(CASES / "trim_run_notes.txt"),
                               "--out", str(out)])
    assert status == 1
    assert not out.exists()


def test_main_fails_on_a_draw_outside_but_keeps_the_record(tmp_path):
    folder = sample_runs(tmp_path / "trim", ["trim_draw.log", "trim_draw_outside.log"])
    out = tmp_path / "trim_spread.txt"
    status = trim_spread.main(["--runs", str(folder), "--samples", "2", "--notes", str(CASES / "trim_run_notes.txt"),
                               "--out", str(out)])
    assert status == 1
    assert "draws outside: 2" in out.read_text()


def test_main_passes_when_every_draw_is_trimmed(tmp_path):
    folder = sample_runs(tmp_path / "trim", ["trim_draw.log", "trim_draw_slow.log"])
    out = tmp_path / "trim_spread.txt"
    status = trim_spread.main(["--runs", str(folder), "--samples", "2", "--notes", str(CASES / "trim_run_notes.txt"),
                               "--out", str(out)])
    assert status == 0
    assert "every trimmed draw inside" in out.read_text()


def test_reads_the_committed_form_of_a_record():
    header, draws = trim_spread.read_record(case("trim_spread_record.txt"))
    assert header["commit"] == "0123abc"
    assert [draw.code for draw in draws] == [22, 23, 15]
    assert trim_spread.summary(draws)["outside"] == [3]


def test_a_record_whose_summary_was_edited_is_refused():
    text = case("trim_spread_record.txt").replace("draws outside: 3", "every trimmed draw inside")
    with pytest.raises(ValueError, match="summary"):
        trim_spread.read_record(text)


def test_a_figure_that_is_no_number_is_refused():
    text = case("trim_draw.log").replace("tau_us = 0.99333", "tau_us = none")
    with pytest.raises(ValueError, match="not finite"):
        trim_spread.read_draw(1, text)


# A record of several corners

def test_a_corner_run_adds_its_section_and_keeps_the_others(tmp_path):
    out = tmp_path / "trim_spread.txt"
    out.write_text(case("trim_spread_record.txt"))
    folder = sample_runs(tmp_path / "trim", ["trim_draw.log", "trim_draw_slow.log"], corner="ss_cold")
    status = trim_spread.main(["--runs", str(folder), "--corner", "ss_cold", "--samples", "2",
                               "--notes", str(CASES / "trim_run_notes.txt"), "--out", str(out)])
    assert status == 0
    sections = trim_spread.read_sections(out.read_text())
    assert list(sections) == ["tt", "ss_cold"]
    assert [draw.code for draw in sections["tt"][1]] == [22, 23, 15]
    assert len(sections["ss_cold"][1]) == 2


def test_a_corner_run_again_replaces_only_its_own_section(tmp_path):
    out = tmp_path / "trim_spread.txt"
    folder = sample_runs(tmp_path / "ff", ["trim_draw.log", "trim_draw_slow.log"], corner="ff_hot")
    arguments = ["--samples", "2", "--notes", str(CASES / "trim_run_notes.txt"), "--out", str(out)]
    assert trim_spread.main(["--runs", str(folder), "--corner", "ff_hot", *arguments]) == 0
    out.write_text(case("trim_spread_record.txt") + "\n" + out.read_text())
    folder = sample_runs(tmp_path / "ff_again", ["trim_draw.log", "trim_draw.log"], corner="ff_hot")
    assert trim_spread.main(["--runs", str(folder), "--corner", "ff_hot", *arguments]) == 0
    text = out.read_text()
    sections = trim_spread.read_sections(text)
    assert list(sections) == ["tt", "ff_hot"]
    assert text.count("Leak trim over mismatch at ff_hot") == 1


def test_sections_follow_the_corner_order():
    tt = case("trim_spread_record.txt")
    ss = tt.replace("at tt, 3 draws", "at ss_cold, 3 draws")
    text = trim_spread.record_with_section(ss, "tt", tt)
    assert [line for line in text.splitlines() if line.startswith("Leak trim")] == [
        "Leak trim over mismatch at tt, 3 draws", "Leak trim over mismatch at ss_cold, 3 draws"]


def test_a_corner_given_twice_is_refused():
    text = case("trim_spread_record.txt")
    with pytest.raises(ValueError, match="twice"):
        trim_spread.read_sections(text + "\n" + text)


def test_a_title_whose_count_differs_from_the_table_is_refused():
    text = case("trim_spread_record.txt").replace("at tt, 3 draws", "at tt, 30 draws")
    with pytest.raises(ValueError, match="title gives 30"):
        trim_spread.read_sections(text)


def test_main_keeps_an_unreadable_record_rather_than_overwrite_it(tmp_path):
    out = tmp_path / "trim_spread.txt"
    out.write_text("notes from elsewhere\n")
    folder = sample_runs(tmp_path / "trim", ["trim_draw.log", "trim_draw_slow.log"])
    status = trim_spread.main(["--runs", str(folder), "--samples", "2", "--notes", str(CASES / "trim_run_notes.txt"),
                               "--out", str(out)])
    assert status == 1
    assert out.read_text() == "notes from elsewhere\n"
