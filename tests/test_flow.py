import pathlib
import shutil

import pytest

from sigla import flow

CASES = pathlib.Path(__file__).parent / "cases" / "flow"


def read(name):
    return (CASES / name).read_text()


def test_slacks_by_corner_and_check():
    figures = flow.parse_sta(read("sta_final.rpt"))
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.3125)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.0861)
    assert figures["setup_slack_fast_ns"] == pytest.approx(1.8420)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.0214)
    assert figures["derate_pct"] == pytest.approx(5.0)


def test_negative_slacks_keep_their_sign():
    figures = flow.parse_sta(read("sta_split_derates.rpt"))
    assert figures["setup_slack_slow_ns"] == pytest.approx(-0.2050)
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.0300)


def test_least_derate_wins_in_either_order():
    # cell 5 / 8 %, net 7 / 5 %, and a larger one on a named cell that must not count
    assert flow.parse_sta(read("sta_split_derates.rpt"))["derate_pct"] == pytest.approx(5.0)
    lines = ["set_timing_derate -cell_delay -early 0.9700", "set_timing_derate -cell_delay -late 1.0600",
             "set_timing_derate -net_delay -early 0.9400", "set_timing_derate -net_delay -late 1.0800"]
    assert flow.parse_derates(lines) == pytest.approx(3.0)
    assert flow.parse_derates(lines[::-1]) == pytest.approx(3.0)
    lines[0] = "set_timing_derate -cell_delay -early 0.9000"
    assert flow.parse_derates(lines) == pytest.approx(6.0)


def test_derate_on_data_only_leaves_the_clock_uncovered():
    lines = ["set_timing_derate -data -early 0.9500", "set_timing_derate -data -late 1.0500"]
    with pytest.raises(flow.ReportError):
        flow.parse_derates(lines)


def test_missing_early_derate_fails():
    with pytest.raises(flow.ReportError):
        flow.parse_sta(read("sta_late_only.rpt"))


@pytest.mark.parametrize("name", ["sta_truncated.rpt", "sta_garbled.rpt", "sta_unclocked.rpt", "sta_unconstrained_port.rpt"])
def test_broken_timing_report_fails(name):
    with pytest.raises(flow.ReportError):
        flow.parse_sta(read(name))


def test_route_violations_counted():
    assert flow.parse_route(read("route_drc_three.rpt"), read("route_three.log")) == 3
    assert flow.parse_route(read("route_drc_clean.rpt"), read("route_clean.log")) == 0


def test_route_report_and_log_must_agree():
    with pytest.raises(flow.ReportError):
        flow.parse_route(read("route_drc_three.rpt"), read("route_clean.log"))
    with pytest.raises(flow.ReportError):
        flow.parse_route(read("route_drc_clean.rpt"), read("route_three.log"))


def test_route_log_cut_short_fails():
    with pytest.raises(flow.ReportError):
        flow.parse_route(read("route_drc_three.rpt"), read("route_cut.log"))


def test_metrics():
    figures = flow.parse_metrics(read("final_metrics.json"))
    assert figures["cell_count"] == 10873
    assert figures["flip_flops"] == 1577
    assert figures["cell_area_um2"] == pytest.approx(187044.2)
    assert figures["core_area_um2"] == pytest.approx(344509.2)


def test_garbled_metrics_fail():
    with pytest.raises(flow.ReportError):
        flow.parse_metrics(read("final_metrics_garbled.json"))
    with pytest.raises(flow.ReportError):
        flow.parse_metrics('{"finish__design__core__area": 344509.2}')


def test_stage_minutes_add_up():
    minutes = flow.parse_minutes([read("stage_synth.log"), read("stage_route.log")])
    assert minutes == pytest.approx((23.29 + 3756.71) / 60)


def test_stage_log_without_time_fails():
    with pytest.raises(flow.ReportError):
        flow.parse_minutes([read("stage_synth.log"), read("route_cut.log")])
    with pytest.raises(flow.ReportError):
        flow.parse_minutes([])


def make_run(root):
    paths = flow.folders(root)
    for folder in paths.values():
        folder.mkdir(parents=True)
    shutil.copy(CASES / "route_drc_three.rpt", paths["reports"] / "5_route_drc.rpt")
    shutil.copy(CASES / "route_three.log", paths["logs"] / "5_2_route.log")
    shutil.copy(CASES / "stage_synth.log", paths["logs"] / "6_report.log")
    shutil.copy(CASES / "final_metrics.json", paths["logs"] / "6_report.json")
    shutil.copy(CASES / "sta_final.rpt", paths["sta"] / flow.STA_REPORT)
    return paths


def test_run_folder(tmp_path):
    make_run(tmp_path)
    figures = flow.read_run(tmp_path)
    assert figures["route_violations"] == 3
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.0861)
    assert figures["cell_count"] == 10873
    assert figures["flow_minutes"] == pytest.approx((352.10 + 23.29) / 60)


@pytest.mark.parametrize("missing", ["sta", "reports", "logs"])
def test_run_folder_with_a_missing_report_fails(tmp_path, missing):
    paths = make_run(tmp_path)
    for path in paths[missing].iterdir():
        path.unlink()
    with pytest.raises(flow.ReportError):
        flow.read_run(tmp_path)


def test_bench_exits_non_zero_on_an_empty_folder(tmp_path, capsys):
    assert flow.main(["--parse", "--work", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_derate_on_rising_edges_only_leaves_the_falling_uncovered():
    lines = ["set_timing_derate -early 0.9500", "set_timing_derate -late -rise 1.0500"]
    with pytest.raises(flow.ReportError):
        flow.parse_derates(lines)


def test_derate_without_a_factor_fails():
    with pytest.raises(flow.ReportError):
        flow.parse_derates(["set_timing_derate -early 0.9500", "set_timing_derate -late"])
