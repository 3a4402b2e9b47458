import os
import pathlib
import subprocess

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "strobe_rx.py"
PORTS = {"inp", "inn", "en", "hyst1", "hyst0", "out", "vdd", "vss"}
METALS = {8, 10, 30, 50, 67, 126}


def draw(tmp_path, netlist=None):
    environment = os.environ | {"KLAYOUT_PATH": f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout",
                                "STROBE_RX_GDS": str(tmp_path / "strobe_rx.gds")}
    if netlist:
        environment["STROBE_RX_NETLIST"] = str(netlist)
    return subprocess.run(["klayout", "-zz", "-r", str(SCRIPT)], env=environment, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    done = draw(folder)
    assert done.returncode == 0, done.stdout + done.stderr
    layout = db.Layout()
    layout.read(str(folder / "strobe_rx.gds"))
    return layout


def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    top = drawn.cell("strobe_rx")
    assert top is not None and top.is_top()
    labels = {}
    for index in drawn.layer_indexes():
        if drawn.get_info(index).layer in METALS:
            for shape in top.shapes(index).each(db.Shapes.STexts):
                labels.setdefault(shape.text_string, []).append(drawn.get_info(index).layer)
    assert set(labels) == PORTS
    assert all(len(layers) == 1 for layers in labels.values())


def variant(tmp_path, name, change):
    """The schematic with its lines passed through change, written for one test."""
    lines = (ROOT / "spice" / "strobe_rx.sp").read_text().splitlines()
    path = tmp_path / name
    path.write_text("\n".join(change(line) for line in lines) + "\n")
    return path


def resized(line, names, step):
    """A device line of names with every finger step um wider."""
    words = line.split()
    if not words or words[0] not in names:
        return line
    sizes = dict(word.split("=") for word in words if "=" in word)
    width = float(sizes["w"].rstrip("u")) + step * int(sizes["ng"])
    return line.replace(f"w={sizes['w']}", f"w={width:g}u")


def gate_area(path):
    """Poly over active of the flattened layout (um2), so the sum of w times l of every drawn device."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    active = db.Region(top.shapes(layout.layer(1, 0)))
    poly = db.Region(top.shapes(layout.layer(5, 0)))
    return (active & poly).area() * layout.dbu ** 2


def test_a_device_missing_from_the_schematic_stops_the_script(tmp_path):
    netlist = variant(tmp_path, "missing.sp", lambda line: "* " + line if line.startswith("XMon2 ") else line)
    done = draw(tmp_path, netlist)
    assert done.returncode != 0
    assert "XMon2" in done.stdout + done.stderr
    assert not (tmp_path / "strobe_rx.gds").exists()


def test_a_device_the_drawing_does_not_know_stops_the_script(tmp_path):
    extra = "XMextra out a vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n"
    netlist = variant(tmp_path, "extra.sp", lambda line: extra + line if line.startswith(".ends") else line)
    done = draw(tmp_path, netlist)
    assert done.returncode != 0
    assert "XMextra" in done.stdout + done.stderr
    assert not (tmp_path / "strobe_rx.gds").exists()


def test_an_unreadable_size_stops_the_script(tmp_path):
    netlist = variant(tmp_path, "garbled.sp", lambda line: line.replace("u ", "q ", 1) if line.startswith("XMop ") else line)
    done = draw(tmp_path, netlist)
    assert done.returncode != 0
    assert "XMop" in done.stdout + done.stderr
    assert not (tmp_path / "strobe_rx.gds").exists()


def test_sizes_are_taken_from_the_schematic(tmp_path):
    # every finger of XMop and XMom 0.5 um wider; the four dummies at their ends copy one finger
    line = next(line for line in (ROOT / "spice" / "strobe_rx.sp").read_text().splitlines() if line.startswith("XMop "))
    values = dict(word.split("=") for word in line.split() if "=" in word)
    length, fingers = float(values["l"].rstrip("u")), int(values["ng"])
    wider = tmp_path / "wider"
    wider.mkdir()
    netlist = variant(tmp_path, "wider.sp", lambda line: resized(line, ("XMop", "XMom"), 0.5))
    assert draw(wider, netlist).returncode == 0
    assert draw(tmp_path).returncode == 0
    expected = 2 * fingers * 0.5 * length + 4 * 0.5 * length
    assert gate_area(wider / "strobe_rx.gds") - gate_area(tmp_path / "strobe_rx.gds") == pytest.approx(expected, abs=0.01)
