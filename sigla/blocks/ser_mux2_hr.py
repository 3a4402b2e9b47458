"""ser_mux2_hr: output order, clock to output and duty-cycle distortion at 1 GHz."""

from sigla import spice
from sigla.measure import crossings, figure
from sigla.blocks import serialiser
from sigla.blocks.ser_mux2 import check_order

CELLS = ["clk_buf", "ser_mux2_hr"]


def measure(sim):
    figures = sim("benches/ser_mux2_hr_order.sp", "order")
    charge = figure(figures, "charge", "ser_mux2_hr_order")
    time, waves = spice.read_wrdata(sim.path("order", "ser_mux2_hr.txt"), ["y", "ckbuf"])
    vdd = waves["ckbuf"].max()
    falls = [edge for edge, sense in zip(*crossings(time, waves["ckbuf"], vdd / 2)) if sense < 0]
    errors, delay, edges, sense = check_order(time, waves["y"], waves["ckbuf"], serialiser.UI, falls[0], vdd)
    dcd = serialiser.duty_cycle_distortion(edges, sense, serialiser.bit_grid(edges))
    return {
        "ser_mux2_hr_order_errors": float(errors),
        "ser_mux2_hr_tcq_ps": float(delay) * 1e12,
        "ser_mux2_hr_dcd_ps": float(dcd) * 1e12,
        "ser_mux2_hr_energy_fj_per_bit": charge * vdd / 30 * 1e15,
    }
