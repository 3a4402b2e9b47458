"""Pad capacitance at mid-rail."""

CELLS = ["pad_esd"]
DECK = "benches/pad_esd_cap.sp"


def measure(sim):
    figures = sim(DECK, "cap")
    if "pad_cap_ff" not in figures:
        raise ValueError("pad_esd_cap.sp printed no pad_cap_ff")
    return {"pad_cap_ff": figures["pad_cap_ff"]}
