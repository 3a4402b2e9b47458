import pytest

from sigla import results


def make_run(folder, lane_text, rows, blocks_text=None, steps_text=None):
    for corner in results.CORNERS:
        for bench, text in (("lane", lane_text), ("blocks", blocks_text or BLOCKS), ("delay_steps", steps_text or STEPS)):
            log = folder / "spec" / bench / corner / "command.log"
            log.parent.mkdir(parents=True)
            log.write_text(text.replace("CORNER", str(results.CORNERS.index(corner))))
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},x,schematic" for row, where, value in rows]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


LANE = """bits = 144
errors = CORNER
framing_errors = 0
slip = 1
latency_ui = 8.5
eye_height_mv = 1100.4
eye_width_ui = 0.9
energy_pj_per_bit = 1.75
strobe_swing_mv = 2400
slicer_stress_v = 1.5
model_eye_height_error_pct = 1.5
model_eye_width_error_pct = 2.5
sampling_margin_ps = 22CORNER
model_sampling_margin_ps = 21CORNER
model_margin_error_pct = 4.5
strobe_buf_far_edge_ps = 42.3
vref_settle_byte_ns = 33.9
lane_cpu_min = 3CORNER.5
lane_transient_cpu_min = 2CORNER.0
lane_cpu_s_per_bit = 7.5
vref_code = 32
delay_code = 28
divider_reset_split_points = 0
divider_reset_split_points_direct = 2
divider_reset_margin_ps = 4CORNER0
"""

BLOCKS = """model_bits = 131072
model_errors = 0
train_timeouts = 0
train_margin_ps = 19CORNER
model_vref_code = 31
model_delay_code = 45
model_slip = 1
model_eye_height_2x_mv = 1150
model_eye_width_2x_ui = 0.938
strobe_hysteresis_code0_mv = 10.0
strobe_hysteresis_top_mv = 30.1
strobe_rx_delay_ps = 294
vref_spread_mv = 6.5
blocks_cpu_min = 1CORNER.5
idle_exit_word_clocks = 1CORNER
idle_wake_margin_ns = 4CORNER.5
idle_codes_changed = 0
model_idle_words_compared = 157
model_idle_word_errors = 0
strobe_wake_ns = 21.2
vref_wake_ns = 25.7
driver_line_impedance_re_ohm = 55.7
driver_line_impedance_im_ohm = -4CORNER.0
driver_return_loss_line_db = 9.6
slicer_min_overdrive_code00_mv = 0.78
slicer_min_overdrive_mv = 2.34
slicer_min_overdrive_code63_mv = CORNER.5
slicer_soa_warnings = 4CORNER
"""

STEPS = """delay_step_lost_pulses = CORNER
delay_step_short_phases = 0
delay_step_narrowest_phase_ps = 43CORNER.2
delay_steps_cpu_min = 6.CORNER
"""


def every_row(skip=(), samples=(1.0, 3.0, 2.0)):
    """A value of every block row at every corner but the (row, corner) pairs in skip, and the given
    samples of every mismatch row at tt."""
    rows = [(row, corner, 10.0 + index) for _, row, _, _, _ in results.ROWS
            for index, corner in enumerate(results.CORNERS) if (row, corner) not in skip]
    rows += [(row, f"tt sample {number}", value) for _, row, _, _, _ in results.MISMATCH
             for number, value in enumerate(samples, 1)]
    return rows


def test_table_puts_each_corner_in_its_column(tmp_path):
    rows = every_row()
    make_run(tmp_path, LANE, rows)
    text = results.table(tmp_path)
    errors = next(line for line in text.splitlines() if line.startswith("| PRBS7 errors"))
    assert errors.split("|")[4:9] == [" 0 ", " 1 ", " 2 ", " 3 ", " 4 "]
    loss = next(line for line in text.splitlines() if line.startswith("| driver return loss at 1 GHz (dB)"))
    assert loss.split("|")[4:9] == [" 10.0 ", " 11.0 ", " 12.0 ", " 13.0 ", " 14.0 "]
    assert "| 32 / 28 / 1 |" in text
    margin = next(line for line in text.splitlines() if line.startswith("| model: sampling margin"))
    assert margin.split("|")[4:9] == [" 190 ", " 191 ", " 192 ", " 193 ", " 194 "]
    assert margin.split("|")[2] == " model "
    assert errors.split("|")[2] == " transistors (strobe_rx extracted) "
    hysteresis = next(line for line in text.splitlines() if line.startswith("| strobe_rx hysteresis"))
    assert hysteresis.split("|")[2] == " extracted "
    assert loss.split("|")[2] == " schematic "
    idle = next(line for line in text.splitlines() if line.startswith("| model: idle exit"))
    assert idle.split("|")[4:9] == [" 10 ", " 11 ", " 12 ", " 13 ", " 14 "]
    split = next(line for line in text.splitlines() if line.startswith("| divider reset: release points"))
    assert split.split("|")[2] == " schematic " and split.split("|")[4] == " 0 / 2 "
    line = next(line for line in text.splitlines() if line.startswith("| interposer line impedance"))
    assert line.split("|")[4:9] == [" 56 -40j ", " 56 -41j ", " 56 -42j ", " 56 -43j ", " 56 -44j "]
    clear = next(line for line in text.splitlines() if line.startswith("| divider reset: release clear"))
    assert clear.split("|")[4:9] == [" 400 ", " 410 ", " 420 ", " 430 ", " 440 "]
    least = next(line for line in text.splitlines() if line.startswith("| slicer least overdrive"))
    # code 0 first and code 63 last, whose value differs at each corner
    assert least.split("|")[4] == " 0.8 / 2.3 / 0.5 " and least.split("|")[8] == " 0.8 / 2.3 / 4.5 "
    warnings = next(line for line in text.splitlines() if line.startswith("| slicer safe-operating"))
    assert warnings.split("|")[4:9] == [" 40 ", " 41 ", " 42 ", " 43 ", " 44 "]
    resolve = next(line for line in text.splitlines() if line.startswith("| slicer output to its own clock"))
    assert resolve.split("|")[3] == " at least 100 " and resolve.split("|")[4] == " 10.0 "


def test_missing_lane_figure_or_run_fails(tmp_path):
    make_run(tmp_path, LANE.replace("eye_width_ui = 0.9\n", ""), every_row())
    with pytest.raises(results.ResultsError, match="eye_width_ui"):
        results.table(tmp_path)
    with pytest.raises(results.ResultsError):
        results.table(tmp_path / "nothing")


def test_missing_blocks_figure_fails(tmp_path):
    make_run(tmp_path, LANE, every_row(), BLOCKS.replace("train_margin_ps = 19CORNER\n", ""))
    with pytest.raises(results.ResultsError, match="train_margin_ps"):
        results.table(tmp_path)


def test_rows_of_some_corners_leave_the_others_blank(tmp_path):
    # the largest delay step is judged at the slow corners only
    others = [(row, corner) for corner in results.CORNERS if corner not in ("ss_hot", "ss_cold")
              for row in ["delay_step_slow"]]
    make_run(tmp_path, LANE, every_row(skip=others))
    line = next(line for line in results.table(tmp_path).splitlines() if line.startswith("| largest strobe delay"))
    assert line.split("|")[4:9] == ["  ", " 11.0 ", " 12.0 ", "  ", "  "]


@pytest.mark.parametrize("corner", results.CORNERS)
def test_a_missing_corner_fails_rather_than_leave_a_blank(tmp_path, corner):
    make_run(tmp_path, LANE, every_row(skip=[(row, corner) for _, row, _, _, _ in results.ROWS]))
    with pytest.raises(results.ResultsError, match=f"no value at {corner}"):
        results.table(tmp_path)


def test_one_row_missing_at_a_judged_corner_fails(tmp_path):
    make_run(tmp_path, LANE, every_row(skip=[("delay_step_slow", "ss_cold")]))
    with pytest.raises(results.ResultsError, match="delay_step_slow has no value at ss_cold"):
        results.table(tmp_path)


def test_judged_corners_from_the_limits(tmp_path):
    judged = results.judged_corners()
    assert judged["delay_step_slow"] == ["ss_hot", "ss_cold"]
    assert judged["driver_return_loss"] == results.CORNERS
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "driver_return_loss"\nfigure = "blocks.x"\n')
    make_run(tmp_path, LANE, every_row())
    with pytest.raises(results.ResultsError, match="no row strobe_wake_edges in the limits"):
        results.table(tmp_path, limits)


def test_restructured_keeps_every_cell_in_order():
    text = "| Figure | tt | ss |\n|---|---|---|\n| errors | 0 | 1 |\n| margin | 12 |  |\n"
    lines = results.restructured(text).splitlines()
    assert lines[:3] == [".. list-table::", "   :header-rows: 1", ""]
    assert lines[3:6] == ["   * - Figure", "     - tt", "     - ss"]
    assert lines[6:9] == ["   * - errors", "     - 0", "     - 1"]
    assert lines[9:12] == ["   * - margin", "     - 12", "     -"]


def test_restructured_refuses_a_ragged_or_headless_table():
    with pytest.raises(results.ResultsError):
        results.restructured("| a | b |\n|---|---|\n| 1 |\n")
    with pytest.raises(results.ResultsError):
        results.restructured("| a | b |\n| 1 | 2 |\n")


def test_short_table_keeps_only_limited_figures():
    text = "| Figure | Source | Specification | tt |\n|---|---|---|---|\n| a | lane | at least 1 | 2 |\n| b | lane |  | 3 |\n"
    kept = results.short(text)
    assert "| a |" in kept and "| b |" not in kept
    assert kept.splitlines()[:2] == text.splitlines()[:2]
    with pytest.raises(results.ResultsError):
        results.short("| a |")


def test_mismatch_rows_give_the_range_and_sigma_at_tt(tmp_path):
    make_run(tmp_path, LANE, every_row(samples=(-2.0, 4.0, 1.0)))
    text = results.table(tmp_path)
    offset = next(line for line in text.splitlines() if line.startswith("| strobe_rx offset over mismatch"))
    cells = offset.split("|")[4:9]
    assert cells[0].strip() == "-2.00 to 4.00 (sigma 3.00, 3 samples)"
    assert all(not cell.strip() for cell in cells[1:])


def test_a_mismatch_row_without_samples_fails(tmp_path):
    rows = [row for row in every_row() if row[0] != "strobe_hysteresis_low_mismatch"]
    make_run(tmp_path, LANE, rows)
    with pytest.raises(results.ResultsError):
        results.table(tmp_path)


def test_delay_steps_figures_follow_their_corners(tmp_path):
    make_run(tmp_path, LANE, every_row())
    text = results.table(tmp_path)
    counts = next(line for line in text.splitlines() if line.startswith("| strobe delay stepped across"))
    assert counts.split("|")[4:9] == [" 0 / 0 ", " 1 / 0 ", " 2 / 0 ", " 3 / 0 ", " 4 / 0 "]
    narrowest = next(line for line in text.splitlines() if line.startswith("| strobe delay stepped with"))
    assert narrowest.split("|")[4:9] == [" 430 ", " 431 ", " 432 ", " 433 ", " 434 "]


def test_missing_delay_steps_figure_fails(tmp_path):
    make_run(tmp_path, LANE, every_row(), steps_text=STEPS.replace("delay_step_short_phases = 0\n", ""))
    with pytest.raises(results.ResultsError, match="delay_step_short_phases"):
        results.table(tmp_path)
