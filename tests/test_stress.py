import numpy
import pytest

from sigla import measure, stress

NETLIST = """* two devices
.subckt pair in out vdd vss copies=1
* inverter
Xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u
Xn out in tail vss sg13_lv_nmos w=1u l=0.13u
Xtail tail in vss vss sg13_lv_nmos w=1u l=0.13u
cw_out out vss 1f
.ends pair
.subckt other a vss
Xo a a vss vss sg13_lv_nmos w=1u l=0.13u
.ends
"""


def test_subcircuit_ports_and_devices():
    ports, devices = stress.subcircuit(NETLIST, "pair")
    assert ports == ["in", "out", "vdd", "vss"]
    assert devices == [("xp", "out", "in", "vdd", "vdd"), ("xn", "out", "in", "tail", "vss"),
                       ("xtail", "tail", "in", "vss", "vss")]
    with pytest.raises(measure.MeasureError):
        stress.subcircuit(NETLIST, "missing")
    with pytest.raises(measure.MeasureError):
        stress.subcircuit(".subckt empty a\nr1 a 0 1\n.ends\n", "empty")


def test_probes_map_ports_to_nets_and_inner_nodes_to_paths():
    ports, devices = stress.subcircuit(NETLIST, "pair")
    vector = stress.probes("x1", ["a", "b", "vdd_rx", "0"], ports, devices)
    assert vector == {"out": "b", "in": "a", "vdd": "vdd_rx", "tail": "x1.tail", "vss": "0"}
    with pytest.raises(measure.MeasureError):
        stress.probes("x1", ["a", "b"], ports, devices)


def test_peak_finds_the_worst_pair_in_either_order():
    ports, devices = stress.subcircuit(NETLIST, "pair")
    vector = stress.probes("x1", ["a", "b", "vdd", "0"], ports, devices)
    time = numpy.linspace(0.0, 1e-9, 11)
    base = {"a": numpy.full(11, 1.2), "b": numpy.zeros(11), "vdd": numpy.full(11, 1.2),
            "x1.tail": numpy.zeros(11)}
    # the tail node kicked to -0.35 V puts 1.55 V on xn's gate to source
    kicked = dict(base, **{"x1.tail": numpy.where(time > 0.5e-9, -0.35, 0.0)})
    value, name, pair = stress.peak(time, kicked, vector, devices)
    assert value == pytest.approx(1.55)
    assert (name, pair) == ("xn", "vgs")
    # a larger drain swing on the other device wins, whichever comes first
    swung = dict(kicked, b=numpy.where(time > 0.2e-9, -0.5, 0.0))
    assert stress.peak(time, swung, vector, devices)[0] == pytest.approx(1.7)
    assert stress.peak(time, swung, vector, devices[::-1])[0] == pytest.approx(1.7)


def test_peak_fails_on_a_missing_or_bad_waveform():
    ports, devices = stress.subcircuit(NETLIST, "pair")
    vector = stress.probes("x1", ["a", "b", "vdd", "0"], ports, devices)
    time = numpy.linspace(0.0, 1e-9, 11)
    waves = {"a": numpy.zeros(11), "b": numpy.zeros(11), "vdd": numpy.full(11, 1.2)}
    with pytest.raises(measure.MeasureError):
        stress.peak(time, waves, vector, devices)
    waves["x1.tail"] = numpy.full(11, numpy.nan)
    with pytest.raises(measure.MeasureError):
        stress.peak(time, waves, vector, devices)
