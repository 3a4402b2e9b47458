"""clk_div2: clock to output, q/qb skew and reset release."""

from sigla import measure as measurement

CELLS = ["clk_buf", "clk_div2", "ser_mux2"]
NAMES = ["reset_q", "first_rise", "tcq_rise", "tcq_fall", "skew_rise", "skew_fall"]

# ckbuf rises near 3.6 ns, the first rising edge after rstb is released at 2.8 ns
FIRST_EDGE = 3.5e-9


def measure(sim):
    figures = sim("benches/clk_div2_tcq.sp", "tcq")
    for name in NAMES:
        measurement.figure(figures, name, "clk_div2_tcq")
    return {
        "clk_div2_tcq_ps": max(figures["tcq_rise"], figures["tcq_fall"]) * 1e12,
        "clk_div2_skew_ps": max(abs(figures["skew_rise"]), abs(figures["skew_fall"])) * 1e12,
        "clk_div2_reset_q_mv": figures["reset_q"] * 1e3,
        "clk_div2_early_toggles": float(figures["first_rise"] < FIRST_EDGE),
    }
