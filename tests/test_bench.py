"""The command benches' shared plumbing (anicor.bench) and the trim bench's arguments:
known answers and every way they must fail."""

import argparse

import pytest

from anicor import bench, trim_bench
from anicor.bench import BenchError, figures

LOG = """Circuit: trim_dc
trim_code = 63
trim_v1 = 1e-3
y1                  =  1.036e-01 from=  2.000000e-04 to=  6.000000e-04
trim_y1 = 0.1036
trim_v2 = -1e-3
trim_y2 = -0.1034
"""


def test_known_values():
    f = figures(LOG, ("trim_code", "trim_v1", "trim_y1", "trim_v2", "trim_y2"))
    assert f == {"trim_code": 63, "trim_v1": 1e-3, "trim_y1": 0.1036, "trim_v2": -1e-3, "trim_y2": -0.1034}
    # a factor of 2 or a swapped sign in a reading is not smoothed away
    assert f["trim_y1"] / f["trim_v1"] == pytest.approx(103.6)
    assert f["trim_y2"] < 0


def test_last_value_wins():
    assert figures("gain_vv = 90\ngain_vv = 101.5\n", ("gain_vv",)) == {"gain_vv": 101.5}


def test_missing_name_fails():
    with pytest.raises(BenchError, match="err_pct"):
        figures(LOG, ("err_pct",))


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "1.2.3", "0x1g"])
def test_garbled_or_non_finite_fails(value):
    with pytest.raises(BenchError):
        figures(f"gain_vv = {value}\n", ("gain_vv",))


@pytest.mark.parametrize("line", ["Error: unknown subckt: xdut", "doAnalyses: TRAN:  Timestep too small",
                                  "tran simulation(s) aborted"])
def test_error_line_fails(line):
    with pytest.raises(BenchError, match="ngspice reported"):
        figures(LOG + line + "\n", ("trim_code",))


def test_empty_log_fails():
    with pytest.raises(BenchError):
        figures("", ("gain_vv",))


def test_deck_puts_parameters_last():
    text = bench.deck("benches/trim_dc.sp", {"code": 17, "vdd": 1.62}, "/h/header.spice",
                      "/h/cells.spice", "a test")
    lines = text.strip().splitlines()
    assert lines[0].endswith("(code 17, vdd 1.62, run by a test)")
    assert lines[1] == ".include /h/header.spice" and lines[2] == ".include /h/cells.spice"
    # after the header's .param vdd and the bench's .param code, so these win
    assert lines[-3:] == [".param code=17", ".param vdd=1.62", ".end"]


def test_main_without_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert trim_bench.main([]) == 2
    assert trim_bench.main(["--read-vdd", "1.62,1.98"]) == 2
    assert trim_bench.main(["--read-temp=-40,105"]) == 2


def test_supplies_known_answer_in_both_orders():
    assert trim_bench.supplies("1.62,1.98") == [1.62, 1.98]
    assert trim_bench.supplies("1.98,1.62") == [1.98, 1.62]


@pytest.mark.parametrize("text", ["", "1.62,,1.98", "1.6", "2.0", "1.62,1.62", "x", "0.81"])
def test_supplies_outside_the_range_or_garbled_fail(text):
    with pytest.raises(argparse.ArgumentTypeError):
        trim_bench.supplies(text)


def test_bad_read_vdd_exits_non_zero():
    with pytest.raises(SystemExit) as stop:
        trim_bench.main(["--read-vdd", "3.3"])
    assert stop.value.code != 0


@pytest.mark.parametrize("vdd, name", [(1.62, "err_1v62_pct"), (1.98, "err_1v98_pct"),
                                       (1.8, "err_1v80_pct")])
def test_figure_names_of_the_supplies(vdd, name):
    assert trim_bench.vdd_name(vdd) == name


def test_deck_temperature_is_a_temp_line_after_the_header():
    text = bench.deck("benches/gain.sp", {"code": 40, "temp": -40}, "/h/header.spice",
                      "/h/cells.spice", "a test")
    lines = text.strip().splitlines()
    assert lines[1] == ".include /h/header.spice"
    # the header's own .temp comes earlier; the last one holds
    assert lines[-3:] == [".param code=40", ".temp -40", ".end"]
    assert ".param temp" not in text


def test_temperatures_known_answer_in_both_orders():
    assert trim_bench.temperatures("-40,105") == [-40.0, 105.0]
    assert trim_bench.temperatures("105,-40") == [105.0, -40.0]


@pytest.mark.parametrize("text", ["", "-40,,105", "-41", "106", "27,27", "x", "125"])
def test_temperatures_outside_the_range_or_garbled_fail(text):
    with pytest.raises(argparse.ArgumentTypeError):
        trim_bench.temperatures(text)


@pytest.mark.parametrize("temp, name", [(-40, "err_m40c_pct"), (105, "err_105c_pct"),
                                        (0, "err_0c_pct"), (27.0, "err_27c_pct")])
def test_figure_names_of_the_temperatures(temp, name):
    assert trim_bench.temp_name(temp) == name


def test_fractional_temperature_is_refused():
    with pytest.raises(ValueError):
        trim_bench.temp_name(-40.5)
    with pytest.raises(SystemExit) as stop:
        trim_bench.main(["--read-temp=-40.5"])
    assert stop.value.code != 0
