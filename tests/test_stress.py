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


def test_a_continued_device_line_reads_as_one_device():
    text = ".subckt cont a b vss\nXn a b\n+ vss vss sg13_lv_nmos\n+ w=1u l=0.13u\nXc a vss cap_cmim w=5u l=5u\n.ends\n"
    ports, devices = stress.subcircuit(text, "cont")
    assert ports == ["a", "b", "vss"]
    assert devices == [("xn", "a", "b", "vss", "vss")]


@pytest.mark.parametrize("line", ["Xinv a b vdd vss sg13g2_inv_1", "Mn a b vss vss nmos w=1u l=0.13u",
                                  "Xhv a b vss vss sg13_hv_nmos w=1u l=0.45u"])
def test_a_device_that_is_not_read_fails(line):
    text = f".subckt mixed a b vdd vss\nXn a b vss vss sg13_lv_nmos w=1u l=0.13u\n{line}\n.ends\n"
    with pytest.raises(measure.MeasureError, match="unread"):
        stress.subcircuit(text, "mixed")


def test_instance_connections_from_a_deck():
    deck = "title\n* Xs a b c pair\nXs in\n+ out vdd_rx 0 pair copies=7\nXother q 0 pair\n"
    assert stress.instance(deck, "xs") == (["in", "out", "vdd_rx", "0"], "pair")
    with pytest.raises(measure.MeasureError):
        stress.instance(deck, "xmissing")
    with pytest.raises(measure.MeasureError):
        stress.instance(deck + "Xs a b c d pair\n", "xs")


def test_wrdata_control_writes_every_vector_and_quits():
    vectors = [f"x1.node{index}" for index in range(12)]
    text = stress.wrdata_control("stress.txt", vectors)
    lines = text.splitlines()
    assert lines[0] == ".control" and lines[-2:] == ["quit", ".endc"]
    assert all(line.startswith("+") for line in lines[2:-2])
    words = " ".join(line.lstrip("+") for line in lines[1:-2]).split()
    assert words == ["wrdata", "stress.txt"] + [f"v({name})" for name in vectors]
