import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("datasheet_build", ROOT / "datasheet" / "build.py")
build = importlib.util.module_from_spec(spec)
spec.loader.exec_module(build)


def test_plain_run():
    figures = build.parse_figures((CASES / "datasheet_plain.txt").read_text(), "small_signal", "tt")
    assert figures["s21_low_db"] == (13.46, 13.46, None)
    assert figures["s11_low_db"] == (-14.93, -14.93, None)
    assert len(figures) == 5


def test_mismatch_run():
    figures = build.parse_figures((CASES / "datasheet_samples.txt").read_text(), "small_signal", "ss_hot")
    assert figures["s21_low_db"] == (11.238, 12.236, 0.516)
    assert figures["s11_low_db"] == (-12.737, -11.208, 0.782)


def test_other_corner_is_not_read():
    with pytest.raises(build.DatasheetError, match="no figure line"):
        build.parse_figures((CASES / "datasheet_plain.txt").read_text(), "small_signal", "ss_hot")


@pytest.mark.parametrize("name, message", [("datasheet_garbled.txt", "unreadable"),
                                           ("datasheet_badnumber.txt", "unreadable"),
                                           ("datasheet_backwards.txt", "backwards")])
def test_bad_output_fails(name, message):
    corner = "ss_hot" if "backwards" in name else "tt"
    with pytest.raises(build.DatasheetError, match=message):
        build.parse_figures((CASES / name).read_text(), "small_signal", corner)


def test_empty_output_fails():
    with pytest.raises(build.DatasheetError):
        build.parse_figures("", "small_signal", "tt")


@pytest.mark.parametrize("values", [[("tt", 13.46), ("ss_hot", 11.83)], [("ss_hot", 11.83), ("tt", 13.46)]])
def test_worst_least(values):
    assert build.worst(values, "min") == ("ss_hot", 11.83)
    assert build.worst(values, "max") == ("tt", 13.46)


def test_worst_needs_values_and_a_direction():
    with pytest.raises(build.DatasheetError):
        build.worst([], "min")
    with pytest.raises(build.DatasheetError):
        build.worst([("tt", 1.0)], "lowest")


def test_frequency_table(tmp_path):
    table = tmp_path / "sparam.txt"
    table.write_text(" frequency  s21_low\n 8.6e8  13.46\n 8.7e8  13.40\n")
    columns = build.read_columns(table, "frequency")
    assert list(columns["s21_low"]) == [13.46, 13.40]
    with pytest.raises(build.DatasheetError, match="not a time table"):
        build.read_columns(table, "time")
    with pytest.raises(build.DatasheetError, match="no such file"):
        build.read_columns(tmp_path / "missing.txt", "frequency")


def test_printed_figures():
    values = build.printed(CASES / "datasheet_run", ["largest_tone_low_dbm", "largest_tone_high_dbm", "down_dbm"])
    assert values == {"largest_tone_low_dbm": -12.0, "largest_tone_high_dbm": -18.0, "down_dbm": -38.7377}


def test_printed_figure_missing_or_garbled():
    with pytest.raises(build.DatasheetError, match="not printed: peak_low"):
        build.printed(CASES / "datasheet_run", ["up_dbm", "peak_low"])
    with pytest.raises(build.DatasheetError, match="not a number"):
        build.printed(CASES / "datasheet_garbled_run", ["down_dbm"])
    with pytest.raises(build.DatasheetError, match="no run log"):
        build.printed(CASES / "no_such_run", ["up_dbm"])


def test_command_bench_log():
    values = build.printed(CASES / "datasheet_command", ["iip3_error_db", "iip3_model_dbm"])
    assert values == {"iip3_error_db": 0.427048, "iip3_model_dbm": 1.13986}


def test_area_folder_prefers_tt(tmp_path):
    for name in ("ff_cold", "tt", "ss_hot"):
        (tmp_path / "area" / name).mkdir(parents=True)
    assert build.area_folder(tmp_path).name == "tt"


def test_area_folder_single_run(tmp_path):
    (tmp_path / "area" / "once").mkdir(parents=True)
    assert build.area_folder(tmp_path).name == "once"


@pytest.mark.parametrize("names", [[], ["ss_hot", "ff_cold"]])
def test_area_folder_missing_or_unclear(tmp_path, names):
    (tmp_path / "area").mkdir()
    for name in names:
        (tmp_path / "area" / name).mkdir()
    with pytest.raises(build.DatasheetError):
        build.area_folder(tmp_path)
