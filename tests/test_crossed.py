import math
import pathlib
import subprocess

import pytest

from sigla import crossed, spice

CASES = pathlib.Path(__file__).parent / "cases"

RETURN_LOSS = {"name": "driver_return_loss", "figure": "blocks.driver_return_loss_db", "min": 10}
HYSTERESIS = {"name": "strobe_hysteresis_top", "figure": "blocks.strobe_hysteresis_top_mv", "min": 20, "max": 40}
ROWS = [RETURN_LOSS, HYSTERESIS]

LOW = crossed.Corner("low", "sf", -40, 1.14, "typ", "tt", 0.74)
HIGH = crossed.Corner("high", "fs", 125, 1.26, "typ", "tt", 1.38)

# a tx_driver that passes at 1.14 V: park below 342 mV, swing above 1026 mV
DRIVER = {"driver_return_loss_db": 28.1, "driver_park_mv": 0.01, "driver_swing_mv": 1140.0}
FLAGS = {
    "clk_div2": {"clk_div2_early_toggles": 0.0, "clk_div2_reset_q_mv": 1.7},
    "ser_mux2": {"ser_mux2_order_errors": 0.0},
    "ser_mux2_hr": {"ser_mux2_hr_order_errors": 0.0},
    "serialiser": {"serialiser_errors": 0.0, "serialiser_bits": 160.0},
    "strobe_delay": {"delay_step_min_ps": 8.6, "delay_fall_step_min_ps": 10.4, "delay_fall_tracking_ps": 4.0},
    "strobe_buf": {"strobe_buf_far_edge_ps": 42.3, "strobe_buf_far_swing_mv": 1246.0},
}


def judge(figures, block="tx_driver", corner=LOW, rows=ROWS):
    return crossed.judge(corner, block, figures, rows)


def driver(**changes):
    return dict(DRIVER, **changes)


def cases(name):
    return (CASES / name).read_text()


# headers

@pytest.mark.parametrize("name", ["sf_cold_low", "ss_bcs_hot"])
def test_crossed_header_is_unchanged(name):
    corner = next(corner for corner in crossed.CORNERS if corner.name == name)
    assert crossed.header(corner) == cases(f"crossed_{name}.spice").replace("MODELS", str(spice.MODELS))


def test_every_crossed_header_carries_its_corner():
    for corner in crossed.CORNERS:
        text = crossed.header(corner).splitlines()
        assert text[0] == f"* {corner.name} (crossed)"
        assert text[1].endswith(f"mos_{corner.process}") and text[2].endswith(f"mos_{corner.process}")
        assert [line.rsplit("_", 1)[1] for line in text[3:6]] == [corner.passives] * 3
        assert text[6].endswith(f"dio_{corner.diodes}")
        assert text[8:] == [f".temp {corner.temp}", f".param vdd={corner.vdd}", f".param chan_rho={corner.chan_rho}"]


def test_reference_matches_the_locked_typical_corner():
    crossed_lines = crossed.header(crossed.REFERENCE).splitlines()
    locked_lines = spice.local_header("tt").splitlines()
    assert crossed_lines[0] == "* tt (crossed)"
    assert crossed_lines[1:] == locked_lines[1:]


# known answers

def test_passing_driver():
    assert judge(DRIVER) == []


@pytest.mark.parametrize("value, fails", [(9.9, True), (9.99, True), (10.0, False), (10.1, False)])
def test_return_loss_against_the_locked_row(value, fails):
    failures = judge(driver(driver_return_loss_db=value))
    assert bool(failures) == fails
    if fails:
        assert len(failures) == 1 and "driver_return_loss_db" in failures[0] and "below" in failures[0]


def test_lock_holds_return_loss_at_ten_db():
    rows = crossed.locked_rows()
    assert judge(driver(driver_return_loss_db=9.9), rows=rows) != []
    assert judge(driver(driver_return_loss_db=10.1), rows=rows) == []


@pytest.mark.parametrize("value, fails", [(19.9, True), (20.0, False), (40.0, False), (40.1, True)])
def test_locked_row_with_both_bounds(value, fails):
    failures = judge({"strobe_hysteresis_top_mv": value, "strobe_wake_edges": 0.0,
                      "strobe_rx_extracted": 1.0}, block="strobe_rx")
    assert bool(failures) == fails


# park at most 30% and swing at least 90% of the corner's own VDD
@pytest.mark.parametrize("corner, park, fails", [(LOW, 341.0, False), (LOW, 343.0, True),
                                                 (HIGH, 343.0, False), (HIGH, 379.0, True)])
def test_park_scales_with_vdd(corner, park, fails):
    assert bool(judge(driver(driver_park_mv=park, driver_swing_mv=1200.0), corner=corner)) == fails


@pytest.mark.parametrize("corner, swing, fails", [(LOW, 1025.0, True), (LOW, 1027.0, False),
                                                  (HIGH, 1133.0, True), (HIGH, 1135.0, False)])
def test_swing_scales_with_vdd(corner, swing, fails):
    assert bool(judge(driver(driver_swing_mv=swing), corner=corner)) == fails


@pytest.mark.parametrize("corner, level, fails", [(LOW, 341.0, False), (LOW, 343.0, True), (HIGH, 377.0, False)])
def test_divider_reset_level(corner, level, fails):
    figures = dict(FLAGS["clk_div2"], clk_div2_reset_q_mv=level)
    assert bool(judge(figures, "clk_div2", corner)) == fails


@pytest.mark.parametrize("block, name", [("clk_div2", "clk_div2_early_toggles"),
                                         ("ser_mux2", "ser_mux2_order_errors"),
                                         ("ser_mux2_hr", "ser_mux2_hr_order_errors"),
                                         ("serialiser", "serialiser_errors")])
def test_one_error_fails(block, name):
    assert judge(FLAGS[block], block) == []
    failures = judge(dict(FLAGS[block], **{name: 1.0}), block)
    assert len(failures) == 1 and name in failures[0] and "above" in failures[0]


def test_blocks_without_flags_pass_on_any_figure():
    for block in ["channel", "clk_buf", "pad_esd"]:
        assert judge({"pad_cap_ff": 198.0}, block) == []


# two failures, in both orders

def test_two_failures_are_both_reported():
    figures = driver(driver_return_loss_db=9.0, driver_swing_mv=900.0)
    for ordered in (figures, dict(reversed(figures.items()))):
        found = judge(ordered)
        assert len(found) == 2
        assert any("driver_return_loss_db" in failure for failure in found)
        assert any("driver_swing_mv" in failure for failure in found)


# missing and garbled figures

def test_no_figures_fail():
    for block in crossed.BLOCKS:
        assert judge({}, block) != []


@pytest.mark.parametrize("name", list(DRIVER))
def test_missing_driver_figure_fails(name):
    figures = {key: value for key, value in DRIVER.items() if key != name}
    failures = judge(figures)
    assert len(failures) == 1 and name in failures[0] and "not printed" in failures[0]


@pytest.mark.parametrize("block", list(FLAGS))
def test_missing_flag_fails(block):
    for name, _, _ in crossed.WORKS[block]:
        figures = {key: value for key, value in FLAGS[block].items() if key != name}
        figures.setdefault("other_ps", 1.0)
        assert any(name in failure for failure in judge(figures, block))


def test_locked_row_gone_from_the_lock_fails():
    failures = judge(DRIVER, rows=[HYSTERESIS])
    assert failures == ["driver_return_loss_db has no locked row"]


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "28.1", None, True])
def test_garbled_value_fails(value):
    assert judge(driver(driver_return_loss_db=value)) != []
    assert judge(dict(FLAGS["serialiser"], serialiser_errors=value), "serialiser") != []
    assert judge(driver(driver_park_mv=value)) != []


# bench output

def test_clean_output_is_read_whole():
    figures, failures = crossed.read_figures(cases("crossed_tx_driver.figures"))
    assert failures == []
    assert len(figures) == 13
    assert figures["driver_return_loss_db"] == pytest.approx(28.1249)
    assert figures["driver_park_mv"] == pytest.approx(1.37636e-05)
    assert judge(figures) == []


def test_garbled_output_fails():
    figures, failures = crossed.read_figures(cases("crossed_tx_driver_garbled.figures"))
    assert len(failures) == 2
    assert "driver_return_loss_db" in failures[0] and "driver_swing_mv" in failures[1]
    assert "driver_return_loss_db" not in figures and "driver_swing_mv" not in figures
    assert len(judge(figures)) == 2


def test_truncated_output_fails():
    figures, failures = crossed.read_figures(cases("crossed_tx_driver_truncated.figures"))
    assert failures == []
    assert [failure for failure in judge(figures) if "not printed" in failure] == [
        "driver_park_mv not printed", "driver_swing_mv not printed"]


@pytest.mark.parametrize("reverse", [False, True])
def test_figure_printed_twice_fails(reverse):
    text = cases("crossed_serialiser_twice.figures")
    if reverse:
        text = "\n".join(reversed(text.splitlines()))
    _, failures = crossed.read_figures(text)
    assert failures == ["serialiser_errors printed twice"]


def test_empty_output_fails():
    figures, failures = crossed.read_figures("\n\n")
    assert figures == {} and failures == []
    assert judge(figures) == ["printed no figures"]


# one run, with the bench replaced

def fake_bench(monkeypatch, tmp_path, stdout, returncode=0):
    monkeypatch.setattr(crossed, "FOLDER", tmp_path)
    done = subprocess.CompletedProcess([], returncode, stdout=stdout, stderr="")
    monkeypatch.setattr(crossed.subprocess, "run", lambda *args, **kwargs: done)


def test_run_passes_clean_output(monkeypatch, tmp_path):
    fake_bench(monkeypatch, tmp_path, cases("crossed_tx_driver.figures"))
    result = crossed.run(LOW, "tx_driver", ROWS)
    assert result.failures == []
    assert (tmp_path / "low" / "tx_driver.figures").read_text() == cases("crossed_tx_driver.figures")


def test_run_fails_garbled_output(monkeypatch, tmp_path):
    fake_bench(monkeypatch, tmp_path, cases("crossed_tx_driver_garbled.figures"))
    failures = crossed.run(LOW, "tx_driver", ROWS).failures
    assert len(failures) == 4
    assert sum("unreadable" in failure for failure in failures) == 2


def test_run_fails_on_bench_exit(monkeypatch, tmp_path):
    fake_bench(monkeypatch, tmp_path, cases("crossed_tx_driver.figures"), returncode=1)
    failures = crossed.run(LOW, "tx_driver", ROWS).failures
    assert len(failures) == 1 and failures[0].startswith("bench exit 1")


@pytest.mark.parametrize("edge, fails", [(59.9, False), (60.1, True)])
def test_strobe_buf_far_edge(edge, fails):
    figures = dict(FLAGS["strobe_buf"], strobe_buf_far_edge_ps=edge)
    assert bool(judge(figures, "strobe_buf")) == fails


@pytest.mark.parametrize("corner, swing, fails", [(LOW, 1030.0, False), (LOW, 1020.0, True), (HIGH, 1140.0, False),
                                                  (HIGH, 1130.0, True)])
def test_strobe_buf_swing_scales_with_vdd(corner, swing, fails):
    figures = dict(FLAGS["strobe_buf"], strobe_buf_far_swing_mv=swing)
    assert bool(judge(figures, "strobe_buf", corner)) == fails


@pytest.mark.parametrize("name, value", [("delay_step_min_ps", -0.1), ("delay_fall_step_min_ps", -2.0),
                                         ("delay_fall_tracking_ps", 51.0)])
def test_broken_delay_table_fails(name, value):
    assert judge(dict(FLAGS["strobe_delay"], **{name: value}), "strobe_delay")


# the drawn strobe_rx from its extraction

def test_drawn_receiver_comes_from_its_extraction(tmp_path):
    extraction = tmp_path / "strobe_rx.spice"
    extraction.write_text(cases("strobe_rx_extracted_cell.spice"))
    text = crossed.netlist("strobe_rx", {"strobe_rx": extraction})
    assert f".include {extraction}\n" in text
    assert "spice/strobe_rx.sp" not in text
    assert "spice/pad_esd.sp" in text


def test_drawn_receiver_without_its_extraction_stops_the_run(tmp_path):
    with pytest.raises(ValueError, match="no extraction of the drawn strobe_rx"):
        crossed.netlist("strobe_rx", {})
    with pytest.raises(ValueError, match="no file"):
        crossed.netlist("strobe_rx", {"strobe_rx": tmp_path / "strobe_rx.spice"})


def test_blocks_without_a_drawn_cell_keep_their_schematics():
    assert crossed.netlist("tx_driver", {}).splitlines() == [f".include {spice.ROOT / 'spice' / name}.sp"
                                                              for name in ("tx_driver", "pad_esd")]


@pytest.mark.parametrize("value, fails", [(1.0, False), (0.0, True)])
def test_receiver_run_on_its_schematic_fails(value, fails):
    figures = {"strobe_hysteresis_top_mv": 30.0, "strobe_wake_edges": 0.0, "strobe_rx_extracted": value}
    assert bool(judge(figures, block="strobe_rx")) == fails


def fake_extract(monkeypatch, tmp_path, returncode, writes):
    monkeypatch.setattr(crossed, "FOLDER", tmp_path)

    def extract(command, **kwargs):
        assert command[:2] == ["signoff", "extract"] and "strobe_rx" in command
        if writes:
            (tmp_path / "extracted").mkdir(exist_ok=True)
            (tmp_path / "extracted" / "strobe_rx.spice").write_text(cases("strobe_rx_extracted_cell.spice"))
        return subprocess.CompletedProcess(command, returncode, stdout="", stderr="")

    monkeypatch.setattr(crossed.subprocess, "run", extract)


def test_extraction_is_signoffs_own(monkeypatch, tmp_path):
    fake_extract(monkeypatch, tmp_path, 0, True)
    assert crossed.extract({"strobe_rx"}) == {"strobe_rx": tmp_path / "extracted" / "strobe_rx.spice"}


@pytest.mark.parametrize("returncode, writes", [(1, True), (0, False)])
def test_failed_extraction_stops_the_run(monkeypatch, tmp_path, returncode, writes):
    fake_extract(monkeypatch, tmp_path, returncode, writes)
    with pytest.raises(SystemExit, match="signoff extract failed for strobe_rx"):
        crossed.extract({"strobe_rx"})
