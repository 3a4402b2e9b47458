"""clk_buf: delay, skew and duty cycle with the lane's clock load."""

from sigla import measure as measurement

CELLS = ["clk_buf", "clk_div2", "ser_mux2_hr"]
NAMES = ["rise_delay", "fall_delay", "skew_rise", "skew_fall", "high_time", "edge_time", "charge"]


def measure(sim):
    figures = sim("benches/clk_buf_skew.sp", "skew")
    for name in NAMES:
        measurement.figure(figures, name, "clk_buf_skew")
    return {
        "clk_buf_delay_ps": max(figures["rise_delay"], figures["fall_delay"]) * 1e12,
        "clk_buf_skew_ps": max(abs(figures["skew_rise"]), abs(figures["skew_fall"])) * 1e12,
        "clk_buf_dcd_ps": abs(figures["high_time"] - 500e-12) * 1e12,
        "clk_buf_edge_ps": figures["edge_time"] * 1e12,
        "clk_buf_charge_pc_per_cycle": figures["charge"] * 1e12,
    }
