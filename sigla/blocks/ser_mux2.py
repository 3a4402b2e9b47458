"""ser_mux2: output order and clock to output at 500 MHz."""

import numpy

from sigla import spice
from sigla.measure import crossings
from sigla.blocks import serialiser

CELLS = ["ser_mux2", "ser_mux2_hr"]

# Words in the order decks ser_mux2_order.sp and ser_mux2_hr_order.sp launch them
D0 = [1, 1, 0, 0, 1, 0, 1, 0] * 2
D1 = [0, 1, 1, 0, 1, 1, 0, 0] * 2


def expected():
    """d0 of a word goes out first, then d1."""
    return numpy.array([bit for pair in zip(D0, D1) for bit in pair])


def check_order(time, y, clock, ui, first_bit, vdd):
    """Errors against the expected order, worst clock-to-output delay and the edges of y.

    first_bit is the clock crossing at which d0 of the first word starts."""
    bits, starts, edges, sense = serialiser.recover_bits(time, y, vdd / 2, first_bit, time[-1] - ui / 4, ui)
    sent = expected()
    offset, errors = serialiser.align(bits, sent, [0])
    clock_edges, _ = crossings(time, clock, vdd / 2)
    delays = []
    for edge in edges:
        before = clock_edges[clock_edges < edge]
        if before.size:
            delays.append(edge - before[-1])
    if not delays:
        raise serialiser.SerialiserError("no output edge after a clock edge")
    return errors, max(delays), edges, sense


def measure(sim):
    sim("benches/ser_mux2_order.sp", "order")
    time, waves = spice.read_wrdata(sim.path("order", "ser_mux2.txt"), ["y", "clk"])
    vdd = waves["clk"].max()
    falls = [edge for edge, sense in zip(*crossings(time, waves["clk"], vdd / 2)) if sense < 0]
    errors, delay, _, _ = check_order(time, waves["y"], waves["clk"], 1e-9, falls[0], vdd)
    return {"ser_mux2_order_errors": float(errors), "ser_mux2_tcq_ps": float(delay) * 1e12}
