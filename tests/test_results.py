import pytest

from sigla import results


def make_run(folder, lane_text, rows):
    for corner in results.CORNERS:
        log = folder / "spec" / "lane" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(lane_text.replace("CORNER", str(results.CORNERS.index(corner))))
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},x,schematic" for row, where, value in rows]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


LANE = """bits = 144
errors = CORNER
eye_height_mv = 1100.4
eye_width_ui = 0.9
energy_pj_per_bit = 1.75
strobe_swing_mv = 2400
vref_code = 32
delay_code = 28
"""


def test_table_puts_each_corner_in_its_column(tmp_path):
    rows = [(row, corner, 10.0 + index) for _, row, _, _ in results.ROWS for index, corner in enumerate(results.CORNERS)]
    make_run(tmp_path, LANE, rows)
    text = results.table(tmp_path)
    errors = next(line for line in text.splitlines() if line.startswith("| PRBS7 errors"))
    assert errors.split("|")[3:8] == [" 0 ", " 1 ", " 2 ", " 3 ", " 4 "]
    loss = next(line for line in text.splitlines() if line.startswith("| driver return loss"))
    assert loss.split("|")[3:8] == [" 10.0 ", " 11.0 ", " 12.0 ", " 13.0 ", " 14.0 "]
    assert "| 32 / 28 |" in text


def test_missing_lane_figure_or_run_fails(tmp_path):
    make_run(tmp_path, LANE.replace("eye_width_ui = 0.9\n", ""), [("driver_return_loss", "tt", 20.0)])
    with pytest.raises(results.ResultsError):
        results.table(tmp_path)
    with pytest.raises(results.ResultsError):
        results.table(tmp_path / "nothing")
