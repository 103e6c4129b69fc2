import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "crossings"))
from run import CrossingError, netlist, parse  # noqa: E402

CASES = Path(__file__).parent / "cases"
OUTPUT = (CASES / "crossing_output.txt").read_text()


def test_figures_and_rows_of_a_crossing():
    figures, rows = parse(OUTPUT, "mirror", "ff_cold", ["temp=85", "vdd=1.62"])
    assert figures == {"current_low_ma": "1.9442", "ratio": "4.7899", "overshoot_pct": "0"}
    assert rows["mirror_ratio"] == ("met on the schematic", "4.78993", "", "at least 4.5, at most 5.5")
    assert rows["mirror_overshoot"][:3] == ("missed on the schematic", "12.5", "%")
    assert netlist(OUTPUT) == "Schematic of lna_core"


def test_another_crossing_is_not_taken():
    with pytest.raises(CrossingError):
        parse(OUTPUT, "mirror", "ff_cold", ["temp=-40"])
    with pytest.raises(CrossingError):
        parse(OUTPUT, "mirror", "ss_cold", [])


def test_garbled_figure_line_fails():
    garbled = "mirror ss_cold: current_low_ma=1.9, ratio 4.7\n"
    with pytest.raises(CrossingError):
        parse(garbled, "mirror", "ss_cold", [])


def test_empty_output_fails():
    with pytest.raises(CrossingError):
        parse("", "cmp", "ss_cold", [])
