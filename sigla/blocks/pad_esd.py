"""Pad capacitance at mid-rail."""

from sigla.measure import figure

CELLS = ["pad_esd"]
DECK = "benches/pad_esd_cap.sp"


def measure(sim):
    figures = sim(DECK, "cap")
    return {"pad_cap_ff": figure(figures, "pad_cap_ff", DECK)}
