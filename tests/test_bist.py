# ----------------------------------------------------------------------------
# test_bist.py  BIST run verdicts and flow report figures
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from flow.bist_flow import FlowError, figures, folders, route_violations, worst_slack
from husla.bist import (BistError, check_bist_pins, check_model_pins, parse_model_check,
                        parse_reset, parse_result, run_failures)

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"


def case(name):
    return (CASES / name).read_text()


def fixture(name):
    return (FIXTURES / name).read_text()


# ---------------------------------------------------------------- BIST runs
@pytest.mark.parametrize("name, expected, count, reason", [
    ("bist_run_pass.txt", "pass", 0, ""),
    ("bist_run_fail.txt", "fail", 0, ""),
    ("bist_run_pass.txt", "fail", 1, "PASS, expected FAIL"),
    ("bist_run_fail.txt", "pass", 1, "FAIL, expected PASS"),
    ("bist_run_timeout.txt", "pass", 1, "no DONE within 200 cycles"),
    ("bist_run_timeout.txt", "fail", 1, "no DONE within 200 cycles"),
    ("bist_run_model_error.txt", "pass", 2, "the model reported 2 pin timing errors"),
    ("bist_run_no_verdict.txt", "pass", 1, "is no verdict"),
    ("bist_run_protocol.txt", "pass", 1, "broke its rule in 3 cycles"),
    ("bist_run_unknown.txt", "pass", 6, "the BIST compared 2 unknown Q words"),
    ("bist_run_unknown.txt", "fail", 7, "PASS, expected FAIL"),
])
def test_run_failures(name, expected, count, reason):
    found, reasons = run_failures(parse_result(case(name)), expected)
    assert found == count
    assert (reason in reasons) if reason else reasons == ""


def test_each_unknown_compare_counts():
    text = case("bist_run_pass.txt")
    counts = [run_failures(parse_result(text.replace("unknown=0", f"unknown={unknown}")), "pass")[0]
              for unknown in (1, 3)]
    assert counts == [1, 3]


def test_run_without_unknown_count_fails():
    with pytest.raises(BistError, match="result lines"):
        parse_result(case("bist_run_pass.txt").replace(" unknown=0", ""))


@pytest.mark.parametrize("name", ["bist_run_garbled.txt", "bist_run_twice.txt"])
def test_garbled_or_doubled_run_fails(name):
    with pytest.raises(BistError, match="result lines"):
        parse_result(case(name))


def test_run_with_no_result_fails():
    with pytest.raises(BistError, match="0 result lines"):
        parse_result("tests/bist/tb_husla_bist.sv:12: syntax error\n")


def test_reset_counts():
    assert parse_reset(case("bist_reset_clean.txt")) == 0
    assert parse_reset(case("bist_reset_unknown.txt")) == 9


def test_reset_with_no_samples_fails():
    with pytest.raises(BistError, match="no output was sampled"):
        parse_reset(case("bist_reset_no_samples.txt"))


def test_reset_missing_line_fails():
    with pytest.raises(BistError, match="reset test"):
        parse_reset("RESET unknown D at 15.000 ns\n")


def test_model_check():
    assert parse_model_check("MODEL checks=21 misses=0\n") == 0
    assert parse_model_check("MODEL MISS at 1 ns: x\nMODEL checks=21 misses=2\n") == 2
    with pytest.raises(BistError, match="nothing was checked"):
        parse_model_check("MODEL checks=0 misses=0\n")


# ---------------------------------------------------------------- pins
def test_pins_of_the_control_block():
    netlist = (ROOT / "cells" / "husla_control.spice").read_text()
    check_model_pins(netlist, (ROOT / "rtl" / "husla_macro.v").read_text())
    check_bist_pins(netlist, (ROOT / "rtl" / "husla_bist.sv").read_text())


def test_missing_pin_fails():
    netlist = (ROOT / "cells" / "husla_control.spice").read_text().replace(" WE ", " WEN ", 1)
    with pytest.raises(BistError, match="lacks WE"):
        check_model_pins(netlist, (ROOT / "rtl" / "husla_macro.v").read_text())

    with pytest.raises(BistError, match="not in the netlist"):
        check_bist_pins("* no cells\n", (ROOT / "rtl" / "husla_bist.sv").read_text())


def test_bist_without_a_pin_fails():
    netlist = (ROOT / "cells" / "husla_control.spice").read_text()
    text = (ROOT / "rtl" / "husla_bist.sv").read_text().replace("output logic [3:0]  a,", "output logic [2:0]  a,")
    with pytest.raises(BistError, match="does not drive A3"):
        check_bist_pins(netlist, text)


# ---------------------------------------------------------------- flow reports
def test_slack_of_real_reports():
    # The asynchronous group comes first in each report, but the worst path
    # is the clk group's.
    assert worst_slack(fixture("bist_setup_slow.rpt"), "slow", "max") == pytest.approx(7.334)
    assert worst_slack(fixture("bist_hold_fast.rpt"), "fast", "min") == pytest.approx(0.112)


def test_violated_slack_is_negative():
    assert worst_slack(case("bist_setup_violated.rpt"), "slow", "max") == pytest.approx(-2.665)


@pytest.mark.parametrize("name, corner, delay, message", [
    ("bist_setup_other_corner.rpt", "slow", "max", "not slow"),
    ("bist_setup_violated.rpt", "slow", "min", "not min"),
    ("bist_setup_no_slack.rpt", "slow", "max", "no slack"),
    ("bist_setup_bad_sign.rpt", "slow", "max", "marked VIOLATED"),
])
def test_wrong_or_garbled_report_fails(name, corner, delay, message):
    with pytest.raises(FlowError, match=message):
        worst_slack(case(name), corner, delay)


def test_path_without_slack_fails():
    cut = re.sub(r"slack \(MET\)", "", fixture("bist_setup_slow.rpt"), count=1)
    with pytest.raises(FlowError, match="has no slack"):
        worst_slack(cut, "slow", "max")


def test_route_violations():
    assert route_violations(fixture("5_route_drc.rpt"), fixture("5_2_route.log")) == 0
    assert route_violations(case("route_drc_two.rpt"), case("route_two.log")) == 2


@pytest.mark.parametrize("drc, log, message", [
    ("route_drc_garbled.rpt", "route_two.log", "lists no violation type"),
    ("route_drc_two.rpt", "route_unfinished.log", "no number of violations"),
])
def test_garbled_route_reports_fail(drc, log, message):
    with pytest.raises(FlowError, match=message):
        route_violations(case(drc), case(log))


def test_route_counts_must_agree():
    with pytest.raises(FlowError, match="gives 0 violations, the DRC report 2"):
        route_violations(case("route_drc_two.rpt"), fixture("5_2_route.log"))


def test_missing_reports_fail(tmp_path):
    with pytest.raises(FlowError, match="5_route_drc.rpt is missing"):
        figures(tmp_path)

    place = folders(tmp_path)
    for key in ("reports", "logs", "timing"):
        place[key].mkdir(parents=True)
    (place["reports"] / "5_route_drc.rpt").write_text(fixture("5_route_drc.rpt"))
    (place["logs"] / "5_2_route.log").write_text(fixture("5_2_route.log"))
    (place["timing"] / "bist_setup_slow.rpt").write_text(fixture("bist_setup_slow.rpt"))

    with pytest.raises(FlowError, match="bist_hold_slow.rpt is missing"):
        figures(tmp_path)
