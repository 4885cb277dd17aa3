import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import flow  # noqa: E402
from benches.flow import FlowError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# slack

def test_slack_known_answers_in_ps():
    text = case("flow_sta_slow.log")
    assert flow.parse_worst_slack(text, "max") == pytest.approx(0.0224095, abs=1e-9)
    assert flow.parse_worst_slack(text, "min") == pytest.approx(0.0538164, abs=1e-9)


def test_slack_in_ns_keeps_its_sign():
    text = case("flow_sta_ns.log")
    assert flow.parse_worst_slack(text, "max") == pytest.approx(-0.4512)
    assert flow.parse_worst_slack(text, "min") == pytest.approx(0.0120)


def test_worst_corner_in_both_orders():
    slow = flow.parse_worst_slack(case("flow_sta_slow.log"), "max")
    fast = flow.parse_worst_slack(case("flow_sta_fast.log"), "max")
    assert flow.worst({"slow": slow, "fast": fast}) == ("slow", slow)
    assert flow.worst({"fast": fast, "slow": slow}) == ("slow", slow)

    slow_hold = flow.parse_worst_slack(case("flow_sta_slow.log"), "min")
    fast_hold = flow.parse_worst_slack(case("flow_sta_fast.log"), "min")
    assert flow.worst({"slow": slow_hold, "fast": fast_hold}) == ("fast", fast_hold)
    assert flow.worst({"fast": fast_hold, "slow": slow_hold}) == ("fast", fast_hold)


def test_worst_of_nothing_fails():
    with pytest.raises(FlowError):
        flow.worst({})


@pytest.mark.parametrize("text", [
    "",
    case("flow_sta_garbled.log"),
    "worst slack max 22.4\nworst slack min 53.8\n",
    " time 1ps\nworst slack min 53.8\n",
    " time 1ps\nworst slack max 22.4\nworst slack max 21.0\nworst slack min 53.8\n",
    " time 1ps\nworst slack max INF\nworst slack min 53.8\n",
    " time 1ps\n time 1ns\nworst slack max 22.4\nworst slack min 53.8\n",
])
def test_slack_missing_or_garbled_fails(text):
    with pytest.raises(FlowError):
        flow.parse_worst_slack(text, "max")


# routing

def test_route_known_answers():
    assert flow.parse_route(case("flow_route_clean.log"), "") == 0
    assert flow.parse_route(case("flow_route_dirty.log"), case("flow_route_dirty.rpt")) == 2


def test_route_log_and_report_must_agree():
    with pytest.raises(FlowError):
        flow.parse_route(case("flow_route_clean.log"), case("flow_route_dirty.rpt"))
    with pytest.raises(FlowError):
        flow.parse_route(case("flow_route_dirty.log"), "")


@pytest.mark.parametrize("text", ["", case("flow_route_unfinished.log"),
                                  "[INFO DRT-0198] Complete detail routing.\n"])
def test_route_missing_or_unfinished_fails(text):
    with pytest.raises(FlowError):
        flow.parse_route(text, "")


# power

def test_power_known_answer():
    assert flow.parse_power(case("flow_power.log")) == pytest.approx(0.42914)


@pytest.mark.parametrize("text", [
    "",
    case("flow_power.log").replace("(Watts)", "(Furlongs)"),
    case("flow_power.log").replace("4.2914e-04 100.0%", "8.5828e-04 100.0%"),
    case("flow_power.log").replace("Total                2.7786e-04", "Total                2.7786e-0x"),
])
def test_power_missing_or_garbled_fails(text):
    with pytest.raises(FlowError):
        flow.parse_power(text)


# library lists

def test_library_lists():
    names = ["SLOW_LIB_FILES", "FAST_LIB_FILES", "TC_NLDM_LIB_FILES"]
    lists = flow.parse_make_vars(case("flow_print_vars.txt"), names)
    assert [Path(p).name for p in lists["FAST_LIB_FILES"]] == [
        "asap7sc7p5t_AO_RVT_FF_nldm_211120.lib.gz", "asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib"]
    assert len(lists["TC_NLDM_LIB_FILES"]) == 1


def test_library_list_missing_fails():
    with pytest.raises(FlowError):
        flow.parse_make_vars("SLOW_LIB_FILES:\n", ["SLOW_LIB_FILES"])
    with pytest.raises(FlowError):
        flow.parse_make_vars(case("flow_print_vars.txt"), ["BC_NLDM_LIB_FILES"])


# progress

def test_stage_lines():
    assert flow.STAGE.match("Running detail_route.tcl, stage 5_2_route").group(1) == "5_2_route"
    assert flow.STAGE.match("[INFO DRT-0198] Complete detail routing.") is None
