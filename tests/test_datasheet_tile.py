"""Tests of the datasheet's reading of the tile's LEF."""

import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = REPOSITORY / "tests" / "cases"
sys.path.insert(0, str(REPOSITORY / "doc"))

import datasheet  # noqa: E402


def test_rails_and_edge_pins_are_read_with_their_edges():
    size, pins = datasheet.tile_pins(CASES / "tile_pins.lef")
    assert size == (10.0, 8.0)
    assert pins == [("vss", "met1", ["bottom", "left", "right"], (0.0, 10.0)),
                    ("spike", "met3", ["top"], (4.0, 4.5))]


def test_a_pin_inside_the_tile_fails(tmp_path):
    lef = tmp_path / "inner.lef"
    lef.write_text((CASES / "tile_pins.lef").read_text().replace("RECT 4.000 6.000 4.500 8.000", "RECT 4.000 6.000 4.500 7.000"))
    with pytest.raises(datasheet.DatasheetError, match="does not reach"):
        datasheet.tile_pins(lef)


def test_a_missing_lef_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no "):
        datasheet.tile_pins(tmp_path / "none.lef")


def test_the_table_names_a_rail_by_its_edge_and_width():
    size, pins = datasheet.tile_pins(CASES / "tile_pins.lef")
    text = datasheet.tile_section(size, pins, {"lif_neuron.area_um2": 80.0, "blocks_area_um2": 50.0})
    assert "| vss | bottom, whole width | met1 |" in text
    assert "| spike | top | met3 | 4.000 | 4.500 |" in text
    assert "80 um2, against 50 um2" in text


def ripple_values(count):
    return {"ripple_rejection": [(corner, 30.0 + index, "configured")
                                 for corner in datasheet.CORNERS for index in range(count)]}


def test_the_ripple_plot_takes_ten_tones_and_the_square(tmp_path):
    datasheet.plot_ripple(tmp_path / "ripple.png", ripple_values(11))
    assert (tmp_path / "ripple.png").stat().st_size > 0


@pytest.mark.parametrize("count", [10, 12])
def test_the_ripple_plot_refuses_another_count(tmp_path, count):
    with pytest.raises(datasheet.DatasheetError, match="ripple figures"):
        datasheet.plot_ripple(tmp_path / "ripple.png", ripple_values(count))


@pytest.mark.parametrize("figure, run, expected", [
    ("ripple.rejection_db", "neuron", "extracted tile"),
    ("ripple.rejection_db", "lif_neuron", "extracted tile"),
    ("loop.phase_margin_deg", "neuron", "extracted blocks"),
    ("trim.tau_us", "neuron", "extracted blocks"),
    ("model.rate_error_pct", "neuron", "model bench, extracted tile and blocks"),
    ("delay.delay_ns", "threshold_comparator", "extracted block"),
    ("flow.hold_slack_ns", "neuron", "routed netlist"),
])
def test_each_row_names_what_it_was_simulated_on(figure, run, expected):
    assert datasheet.source({"figure": figure}, "configured", run) == expected
