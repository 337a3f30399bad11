import json

import pytest

from urbolt.flow import derate_percent, flow_variables, main, read_slacks, route_violations

TIMING_LOG = """worst slack max 1.7076
setup_slack 1.7076
hold_slack 0.8811
"""

REPORT_TWO = """violation type: Short
  srcs: net12 net40
  bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4) on Layer met1
violation type: Metal Spacing
  srcs: net7 net9
  bbox = ( 11.1, 21.2 ) - ( 11.3, 21.4) on Layer met2
"""


def metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 98, "detailedroute__route__drc_errors": count})


def test_slacks_read():
    assert read_slacks(TIMING_LOG) == {"setup_slack": 1.7076, "hold_slack": 0.8811}


def test_negative_slack_stays_negative():
    slacks = read_slacks("setup_slack -0.2500\nhold_slack -0.0310\n")
    assert slacks == {"setup_slack": -0.25, "hold_slack": -0.031}


@pytest.mark.parametrize("log", ["setup_slack 1.0\n", "setup_slack 1.0\nhold_slack fast\n",
                                 "setup_slack 1e+30\nhold_slack 0.1\n", "setup_slack 1.0\nhold_slack inf\n",
                                 "setup_slack 1.0\nsetup_slack 2.0\nhold_slack 0.1\n"])
def test_missing_or_garbled_slack_fails(log):
    with pytest.raises(ValueError):
        read_slacks(log)


def test_clean_route():
    assert route_violations(metrics(0), "") == 0


def test_violations_counted():
    assert route_violations(metrics(2), REPORT_TWO) == 2


def test_report_and_metrics_disagree():
    with pytest.raises(ValueError, match="lists 2"):
        route_violations(metrics(0), REPORT_TWO)


@pytest.mark.parametrize("text", ["{}", "{\"detailedroute__route__drc_errors\": \"none\"}", "not json"])
def test_missing_or_garbled_metrics_fail(text):
    with pytest.raises(ValueError):
        route_violations(text, "")


def test_derate_from_blanket_lines():
    sdc = "create_clock -name clk -period 62.5000 [get_ports {clk}]\n" \
          "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
    assert derate_percent(sdc) == pytest.approx(5.0)


def test_smallest_derate_wins():
    sdc = "set_timing_derate -early -cell_delay 0.9000\nset_timing_derate -early -net_delay 0.9700\n" \
          "set_timing_derate -late 1.0800\n"
    assert derate_percent(sdc) == pytest.approx(3.0)
    sdc = "set_timing_derate -early 0.9700\nset_timing_derate -late -net_delay 1.0200\n" \
          "set_timing_derate -late -cell_delay 1.0600\n"
    assert derate_percent(sdc) == pytest.approx(2.0)


@pytest.mark.parametrize("sdc", ["", "set_timing_derate -early 0.95\n",
                                 "set_timing_derate -early 0.95\nset_timing_derate -late -cell_delay 1.05\n",
                                 "set_timing_derate -early 0.95\nset_timing_derate -late 1.05 [get_cells u1]\n",
                                 "set_timing_derate -early 0.95\nset_timing_derate -late -data 1.05\n",
                                 "set_timing_derate -early 0.95\nset_timing_derate -late one\n"])
def test_missing_or_partial_derate_fails(sdc):
    with pytest.raises(ValueError):
        derate_percent(sdc)


def test_flow_without_its_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.chdir(tmp_path)
    assert main(["--work", str(tmp_path / "run")]) == 1


def test_flow_variables_read():
    text = "make: Entering directory '/flow'\nCORNERS: slow fast\nSLOW_LIB_FILES: /lib/ss.lib /lib/extra.lib\n"
    values = flow_variables(text, ["CORNERS", "SLOW_LIB_FILES"])
    assert values == {"CORNERS": ["slow", "fast"], "SLOW_LIB_FILES": ["/lib/ss.lib", "/lib/extra.lib"]}


@pytest.mark.parametrize("text", ["", "CORNERS: \n", "CORNERS: slow\nCORNERS: fast\n"])
def test_missing_flow_variable_fails(text):
    with pytest.raises(ValueError):
        flow_variables(text, ["CORNERS"])
