"""Tests of the SAR flow figures."""

from pathlib import Path

import pytest

from tools.flow_figures import corner_figures, derate_pct, main, route_violations, worst

CASES = Path(__file__).parent / "cases"


def test_route_violations_known_answers():
    print("route metrics with 0 and 3 violations after the last iteration")
    assert route_violations(CASES / "flow_route_clean.json") == 0
    assert route_violations(CASES / "flow_route_three.json") == 3


def test_route_metrics_garbled_or_missing_fail(tmp_path):
    with pytest.raises(ValueError, match="drc_errors"):
        route_violations(CASES / "flow_route_garbled.json")
    with pytest.raises(ValueError, match="unreadable"):
        route_violations(tmp_path / "5_2_route.json")
    cut = tmp_path / "cut.json"
    cut.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(ValueError, match="unreadable"):
        route_violations(cut)
    other = tmp_path / "other.json"
    other.write_text('{"globalroute__antenna_diodes_count": 0}')
    with pytest.raises(ValueError, match="hold no"):
        route_violations(other)


def test_corner_known_answers():
    print("corner a: 5 % each way; corner b: 2.5 % early and 10 % late, so 2.5 %, and a negative hold slack")
    assert corner_figures(CASES / "flow_corner_a.log") == pytest.approx(
        {"setup": 17.7114, "hold": 0.9120, "derate": 5.0})
    assert corner_figures(CASES / "flow_corner_b.log") == pytest.approx(
        {"setup": 44.4, "hold": -0.2960, "derate": 2.5})


def test_swapped_derate_reads_negative():
    print("early 1.05 and late 0.95 read as -5 %")
    assert corner_figures(CASES / "flow_corner_swapped.log")["derate"] == pytest.approx(-5.0)


def test_worst_of_two_corners_in_both_orders():
    first = ("slow", corner_figures(CASES / "flow_corner_a.log"))
    second = ("fast", corner_figures(CASES / "flow_corner_b.log"))
    for corners in ([first, second], [second, first]):
        assert worst(corners) == pytest.approx({"setup": 17.7114, "hold": -0.2960, "derate": 2.5})


def test_garbled_or_missing_timing_fails(tmp_path):
    with pytest.raises(ValueError, match="unparsed slack"):
        corner_figures(CASES / "flow_corner_garbled.log")
    with pytest.raises(ValueError, match="no path"):
        corner_figures(CASES / "flow_corner_no_path.log")
    with pytest.raises(ValueError, match="unreadable"):
        corner_figures(tmp_path / "timing_slow.log")
    with pytest.raises(ValueError, match="no corner"):
        worst([])


def test_cut_timing_log_fails(tmp_path):
    text = (CASES / "flow_corner_a.log").read_text()
    without_nominal = tmp_path / "without_nominal.log"
    without_nominal.write_text(text.split("== nominal clock latency")[0])
    with pytest.raises(ValueError, match="nominal clock latency"):
        corner_figures(without_nominal)
    without_hold = tmp_path / "without_hold.log"
    without_hold.write_text(text.replace("worst slack min 0.9120\n", ""))
    with pytest.raises(ValueError, match="worst slack min"):
        corner_figures(without_hold)
    twice = tmp_path / "twice.log"
    twice.write_text(text + "worst slack max 3.0000\n")
    with pytest.raises(ValueError, match="found 2"):
        corner_figures(twice)


def test_timer_warnings_fail(tmp_path):
    print("a dropped constraint or a second input without its delay fails; RST_N alone passes")
    text = (CASES / "flow_corner_a.log").read_text()
    dropped = tmp_path / "dropped.log"
    dropped.write_text(text.replace("OpenROAD 26Q2\n", "OpenROAD 26Q2\n[WARNING STA-0366] port 'dp_9' not found.\n"))
    with pytest.raises(ValueError, match="STA-0366"):
        corner_figures(dropped)
    two_inputs = tmp_path / "two_inputs.log"
    two_inputs.write_text(text.replace("There is 1 input port missing set_input_delay.\n  rst_n\n",
                                       "There are 2 input ports missing set_input_delay.\n  comp\n  rst_n\n"))
    with pytest.raises(ValueError, match="comp rst_n"):
        corner_figures(two_inputs)
    outputs = tmp_path / "outputs.log"
    outputs.write_text(text + "Warning: There is 1 output port missing set_output_delay.\n  done\n")
    with pytest.raises(ValueError, match=r"set_output_delay\. done"):
        corner_figures(outputs)


def test_derate_needs_matching_sections():
    text = (CASES / "flow_corner_a.log").read_text()
    head, nominal = text.split("== nominal clock latency")
    with pytest.raises(ValueError, match="2 derated latencies against 1"):
        derate_pct(head + "== nominal clock latency" + nominal.split("fall -> fall")[0])


def test_command_prints_figures(capsys):
    status = main(["--route", str(CASES / "flow_route_three.json"),
                   "--corner", f"slow={CASES / 'flow_corner_b.log'}",
                   "--corner", f"fast={CASES / 'flow_corner_a.log'}"])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert lines[-4:] == ["route_violations = 3", "setup_slack_ns = 17.7114", "hold_slack_ns = -0.2960",
                          "derate_pct = 2.5"]


def test_command_fails_on_a_bad_corner(capsys):
    status = main(["--route", str(CASES / "flow_route_clean.json"),
                   "--corner", f"slow={CASES / 'flow_corner_a.log'}",
                   "--corner", f"fast={CASES / 'flow_corner_no_path.log'}"])
    output = capsys.readouterr()
    assert status == 1
    assert "slack_ns" not in output.out and "no path" in output.err
    assert main(["--route", str(CASES / "flow_route_clean.json"), "--corner", "slow"]) == 1
    assert main(["--route", str(CASES / "flow_route_clean.json")]) == 1
