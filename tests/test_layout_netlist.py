import pathlib

import pytest

from layout import netlist

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "layout_reader.sp"


def changed(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "changed.sp"
    path.write_text(text.replace(old, new, 1))
    return path


def test_ports_and_parameters_of_the_named_subcircuit():
    pair = netlist.read_subckt(CASE, "pair")
    assert pair.name == "pair"
    assert pair.ports == ["inp", "inn", "tail", "outp", "outm", "vdd", "vss"]
    assert pair.params == pytest.approx({"copies": 2, "unit": 0.5e-6}, rel=1e-9)


def test_devices_with_their_model_nodes_and_sizes_in_micrometres():
    devices = netlist.read_subckt(CASE, "pair").devices
    assert list(devices) == ["XMinp", "XMinn", "XMlp", "XMlm", "XRtail", "XCkick"]
    assert devices["XMinp"] == ("sg13_lv_nmos", ["outm", "inp", "tail", "vss"], {"w": 4.0, "l": 0.13, "ng": 4.0})
    assert devices["XRtail"] == ("rppd", ["tail", "vss", "vss"], {"w": 1.0, "l": 25.0})


def test_a_continued_line_reads_as_one_device():
    device = netlist.read_subckt(CASE, "pair").devices["XMinn"]
    assert device.model == "sg13_lv_nmos"
    assert device.nodes == ["outp", "inn", "tail", "vss"]
    assert device.sizes == {"w": 4.0, "l": 0.13, "ng": 4.0}


def test_bare_lengths_are_metres_and_braced_sizes_are_worked_out():
    devices = netlist.read_subckt(CASE, "pair").devices
    assert devices["XMlm"].sizes == {"w": 2.0, "l": 0.4, "ng": 1.0}
    assert devices["XMlp"].sizes == {"w": 2.0, "l": 0.4, "ng": 1.0}
    assert devices["XCkick"].sizes == {"w": 5.16, "l": 10.32}


def test_a_parameter_given_by_the_caller_replaces_the_default():
    devices = netlist.read_subckt(CASE, "pair", {"copies": 3}).devices
    assert devices["XCkick"].sizes["l"] == 15.48
    assert devices["XMlp"].sizes["w"] == 3.0


def test_scale_factors():
    assert netlist.number("2meg") == 2e6
    assert netlist.number("2M") == pytest.approx(2e-3)
    assert netlist.number("1.5e-3k") == pytest.approx(1.5)
    assert netlist.evaluate("{-(1u+1u)/4}", {}) == pytest.approx(-0.5e-6, rel=1e-9)


def test_another_subcircuit_in_the_file_stays_apart():
    assert list(netlist.read_subckt(CASE, "other").devices) == ["XMother"]


def test_a_missing_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match="no subcircuit slicer"):
        netlist.read_subckt(CASE, "slicer")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        netlist.read_subckt(tmp_path / "none.sp", "pair")


@pytest.mark.parametrize("old, new", [
    ("w=4u l=0.13u ng=4 $", "w=4q l=0.13u ng=4 $"),
    ("w=4u l=0.13u ng=4 $", "w=4uu l=0.13u ng=4 $"),
    ("w=4u l=0.13u ng=4 $", "w= l=0.13u ng=4 $"),
    ("l={0.5u-(0.2u/2)}", "l={0.5u-(0.2u/2}"),
    ("l={0.5u-(0.2u/2)}", "l={0.5u-*0.2u}"),
    ("l={0.5u-(0.2u/2)}", "l={0.5u/0}"),
    ("w={unit*copies*(1+1)}", "w={unit*fingers}"),
])
def test_a_garbled_size_fails_and_names_the_device(tmp_path, old, new):
    with pytest.raises(netlist.NetlistError, match=r"XM(inp|lp) has a size"):
        netlist.read_subckt(changed(tmp_path, old, new), "pair")


def test_a_subcircuit_without_its_end_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.read_subckt(changed(tmp_path, ".ends pair", "* .ends pair"), "pair")


def test_a_device_named_twice_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="XMlm appears twice"):
        netlist.read_subckt(changed(tmp_path, "XMlp outm", "XMlm outm"), "pair")


def test_a_continuation_with_nothing_before_it_fails(tmp_path):
    path = tmp_path / "first.sp"
    path.write_text("+ w=1u\n" + CASE.read_text())
    with pytest.raises(netlist.NetlistError, match="continuation"):
        netlist.read_subckt(path, "pair")
