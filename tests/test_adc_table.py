# ------------------------------------------------------------------------------
# test_adc_table.py  whole-converter summary from a run log
# ------------------------------------------------------------------------------
import pytest

from pyramp.adc_table import RunLogError, read_figures, table

FIGURES = {
    "code_030_up": 170, "code_060_up": 512, "code_090_up": 853,
    "code_090_down": 852, "code_060_down": 511, "code_030_down": 171,
    "ideal_030": 170.5, "ideal_060": 511.5, "ideal_090": 852.5,
    "code_vdda": 1023, "code_ground": 0, "trim": 72, "idd_ua": 35.8,
    "error_lsb": 0.5, "rail_errors": 0, "cal_fail": 0,
    "code_hv_1v0": 170, "code_hv_2v0": 511, "code_hv_3v0": 852, "code_hv_high": 1023, "code_hv_low": 0,
    "ftrim": 5, "error_hv_lsb": 0.5, "hv_rail_errors": 0,
}


def write_log(path, figures):
    lines = ["Circuit: adc", "Note: no compatibility mode selected", *(f"{k} = {v}" for k, v in figures.items())]
    path.write_text("\n".join(lines) + "\n")


def test_errors_signed(tmp_path):
    log = tmp_path / "run.log"
    write_log(log, FIGURES)
    rows = table(read_figures(log)).splitlines()
    assert rows[1].split()[-1] == "-0.50"
    assert rows[4].split()[-1] == "-0.50"
    assert rows[6].split()[-1] == "+0.50"
    assert "Trim code             72" in rows


def test_last_value_wins(tmp_path):
    log = tmp_path / "run.log"
    write_log(log, FIGURES | {"trim": 0})
    log.write_text(log.read_text() + "trim = 73\n")
    assert read_figures(log)["trim"] == 73


def test_missing_figure_refused(tmp_path):
    log = tmp_path / "run.log"
    write_log(log, {k: v for k, v in FIGURES.items() if k != "ideal_090"})
    with pytest.raises(RunLogError, match="ideal_090"):
        read_figures(log)


def test_missing_log_refused(tmp_path):
    with pytest.raises(RunLogError, match="no such log"):
        read_figures(tmp_path / "run.log")
