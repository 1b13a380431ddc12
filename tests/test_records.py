"""Record reading tests"""

import pytest

from sar_analysis.records import RecordError, need, read_figures, read_table


def test_figures_and_analysis_time(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vin_f0              =  8.750000e-01\nTotal analysis time (seconds) = 12.5\nnoise  failed\n")
    figures = read_figures(log)
    assert figures["vin_f0"] == pytest.approx(0.875)
    assert figures["total_analysis_time"] == pytest.approx(12.5)


def test_missing_log_fails(tmp_path):
    with pytest.raises(RecordError):
        read_figures(tmp_path / "absent.log")


def test_missing_figure_fails():
    with pytest.raises(RecordError):
        need({"a": 1.0}, "b")
    with pytest.raises(RecordError):
        need({"a": float("nan")}, "a")


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "logic.txt"
    table.write_text("0 0 1\n1e-9 0.5 x\n")
    with pytest.raises(RecordError):
        read_table(table, ["smp", "valid"])


def test_short_row_fails(tmp_path):
    table = tmp_path / "logic.txt"
    table.write_text("0 0 1\n1e-9 0.5\n")
    with pytest.raises(RecordError):
        read_table(table, ["smp", "valid"])


def test_table_columns(tmp_path):
    table = tmp_path / "logic.txt"
    table.write_text("0 0 1\n1e-9 0.5 0\n")
    read = read_table(table, ["smp", "valid"])
    assert read["time"] == [0.0, 1e-9]
    assert read["valid"] == [1.0, 0.0]
