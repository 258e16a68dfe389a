import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("flow_run", os.path.join(ROOT, "flow", "run.py"))
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

DRC_REPORT = """violation type: Short
    srcs: net12 net13
    bbox = ( 10.12, 20.4 ) - ( 10.26, 20.54 ) on Layer met1
violation type: Metal Spacing
    srcs: net7 _0231_
    bbox = ( 31.05, 8.16 ) - ( 31.19, 8.3 ) on Layer met2
"""


def sta_output(slow_setup, fast_setup, slow_hold, fast_hold, slew=0, capacitance=0):
    return (f"timing slow setup {slow_setup}\ntiming slow hold {slow_hold}\n"
            f"timing fast setup {fast_setup}\ntiming fast hold {fast_hold}\n"
            f"electrical max_slew {slew}\nelectrical max_capacitance {capacitance}\n"
            "Startpoint: pd (input port clocked by clk)\n")


def test_drc_count_known_report():
    assert run.route_drc_count(DRC_REPORT) == 2
    assert run.route_drc_count("") == 0


def test_drc_count_garbled_report_raises():
    with pytest.raises(run.FlowError):
        run.route_drc_count(DRC_REPORT + "Number of violations = 2\n")


def test_metric_known_value():
    assert run.metric('{"detailedroute__route__drc_errors": 3, "x": 1.5}', "detailedroute__route__drc_errors") == 3


@pytest.mark.parametrize("text", ['{"other": 0}', '{"detailedroute__route__drc_errors": "N/A"}',
                                  '{"detailedroute__route__drc_errors": 0.5}', '{"detailedroute__route__drc_err',
                                  '[0]'])
def test_metric_missing_or_garbled_raises(text):
    with pytest.raises(run.FlowError):
        run.metric(text, "detailedroute__route__drc_errors")


def test_timing_worst_over_corners_in_both_orders():
    setup, hold, electrical = run.timing_figures(sta_output(5.06, 8.46, 0.63, 0.19, slew=2, capacitance=1))
    assert (setup, hold, electrical) == (5.06, 0.19, 3)
    setup, hold, _ = run.timing_figures(sta_output(8.46, -0.25, 0.19, 0.63))
    assert (setup, hold) == (-0.25, 0.19)


def test_timing_sign_kept():
    setup, hold, _ = run.timing_figures(sta_output(-1.5, 2.0, -0.02, 0.3))
    assert (setup, hold) == (-1.5, -0.02)


@pytest.mark.parametrize("text", [
    "",
    sta_output(5.0, 8.0, 0.6, 0.2).replace("timing fast hold 0.2\n", ""),
    sta_output(5.0, 8.0, 0.6, 0.2).replace("electrical max_slew 0\n", ""),
    sta_output(5.0, "1e+30", 0.6, 0.2),
    sta_output(5.0, "inf", 0.6, 0.2),
    sta_output(5.0, "nan", 0.6, 0.2),
    sta_output(5.0, "5,2", 0.6, 0.2),
    sta_output(5.0, 8.0, 0.6, 0.2, slew="-1"),
])
def test_timing_missing_or_garbled_raises(text):
    with pytest.raises(run.FlowError):
        run.timing_figures(text)


def test_missing_report_raises(tmp_path):
    with pytest.raises(run.FlowError):
        run.read(str(tmp_path / "5_route_drc.rpt"))
