"""VREF's full-scale steps under the byte's slicers, measured in the lane bench for their flag."""

from sigla.blocks import vref_dac

CELLS = vref_dac.CELLS


def measure(sim):
    return vref_dac.measure_steps(sim)
