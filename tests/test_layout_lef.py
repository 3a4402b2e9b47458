import klayout.db as db
import pytest

from layout import lef

KNOWN = """VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO probe
  CLASS BLOCK ;
  FOREIGN probe 0.000 0.000 ;
  ORIGIN 1.000 0.500 ;
  SIZE 4.000 BY 2.000 ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 0.400 0.200 ;
    END
  END a
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.000 0.000 2.400 0.200 ;
    END
  END y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 1.000 1.000 2.000 1.400 ;
    END
  END vdd
  OBS
    LAYER Metal1 ;
      RECT -1.000 -0.500 3.000 1.500 ;
    LAYER Metal2 ;
      RECT 0.000 0.200 0.400 1.000 ;
  END
END probe

END LIBRARY
"""


def known_layout(labels=(("a", 10, 200, 100), ("y", 10, 2200, 100), ("vdd", 30, 1500, 1200))):
    """Metal1 under everything; a on a Metal2 strap whose upper part is not pin, y a bare Metal2 pin, vdd a Metal3 pin."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")

    def box(layer, purpose, *corners):
        cell.shapes(layout.layer(layer, purpose)).insert(db.Box(*corners))

    box(8, 0, -1000, -500, 3000, 1500)
    box(10, 0, 0, 0, 400, 1000)
    box(10, 2, 0, 0, 400, 200)
    box(10, 0, 2000, 0, 2400, 200)
    box(10, 2, 2000, 0, 2400, 200)
    box(30, 2, 1000, 1000, 2000, 1400)
    for text, layer, x, y in labels:
        cell.shapes(layout.layer(layer, 2)).insert(db.Text(text, x, y))
    return layout, cell


def test_known_layout_gives_the_known_abstract(tmp_path):
    layout, cell = known_layout()
    path = tmp_path / "lef" / "probe.lef"
    lef.write_lef(layout, cell, path, ["a", "y", "vdd"], outputs=["y"])
    assert path.read_text() == KNOWN


def test_pins_follow_the_order_of_the_ports(tmp_path):
    layout, cell = known_layout()
    path = tmp_path / "probe.lef"
    lef.write_lef(layout, cell, path, ["vdd", "y", "a"], outputs=["y"])
    pins = [line.split()[1] for line in path.read_text().splitlines() if line.startswith("  PIN ")]
    assert pins == ["vdd", "y", "a"]


def test_a_port_without_a_label_fails(tmp_path):
    layout, cell = known_layout(labels=(("a", 10, 200, 100), ("vdd", 30, 1500, 1200)))
    path = tmp_path / "probe.lef"
    with pytest.raises(RuntimeError, match="no labelled pin shape for y"):
        lef.write_lef(layout, cell, path, ["a", "y", "vdd"], outputs=["y"])
    assert not path.exists()


def test_a_label_off_its_pin_shape_fails(tmp_path):
    layout, cell = known_layout(labels=(("a", 10, 200, 600), ("y", 10, 2200, 100), ("vdd", 30, 1500, 1200)))
    with pytest.raises(RuntimeError, match="no labelled pin shape for a"):
        lef.write_lef(layout, cell, tmp_path / "probe.lef", ["a", "y", "vdd"], outputs=["y"])


def test_a_label_on_another_metal_than_its_pin_fails(tmp_path):
    layout, cell = known_layout(labels=(("a", 10, 200, 100), ("y", 10, 2200, 100), ("vdd", 10, 1500, 1200)))
    with pytest.raises(RuntimeError, match="no labelled pin shape for vdd"):
        lef.write_lef(layout, cell, tmp_path / "probe.lef", ["a", "y", "vdd"], outputs=["y"])
