import pathlib
import types

import pytest

from sigla import spice

CASES = pathlib.Path(__file__).parent / "cases"


def expected(case):
    return (CASES / case).read_text().replace("MODELS", str(spice.MODELS))


# locked corners, exactly as before the header was shared

@pytest.mark.parametrize("name", ["tt", "ss_hot"])
def test_locked_header_is_unchanged(name):
    assert spice.local_header(name) == expected(f"crossed_locked_{name}.spice")


def test_locked_header_comes_from_the_record():
    record = spice.corners()["ss_hot"]
    assert spice.local_header("ss_hot") == spice.corner_header(record, "local")


def test_unknown_locked_corner_fails():
    with pytest.raises(KeyError):
        spice.local_header("sf_cold")


# record defaults and overrides

RECORD = {"name": "probe", "process": "ff", "vdd": 1.26, "temp": -40}


def lines(record, origin="probe"):
    return spice.corner_header(record, origin).splitlines()


def test_defaults_are_typical_passives_and_process_diodes():
    text = lines(RECORD)
    assert text[0] == "* probe (probe)"
    assert text[1].endswith("cornerMOSlv.lib mos_ff")
    assert text[2].endswith("cornerMOShv.lib mos_ff")
    assert text[3].endswith("cornerRES.lib res_typ")
    assert text[4].endswith("cornerCAP.lib cap_typ")
    assert text[5].endswith("cornerHBT.lib hbt_typ")
    assert text[6].endswith("cornerDIO.lib dio_ff")
    assert text[8:] == [".temp -40", ".param vdd=1.26"]


def test_each_passive_and_the_diodes_follow_the_record():
    text = lines(dict(RECORD, res="wcs", cap="bcs", hbt="typ", dio="tt"))
    assert text[3].endswith("res_wcs")
    assert text[4].endswith("cap_bcs")
    assert text[5].endswith("hbt_typ")
    assert text[6].endswith("dio_tt")


def test_params_follow_in_record_order():
    text = lines(dict(RECORD, params={"chan_rho": 0.81, "alpha": 2}))
    assert text[-2:] == [".param chan_rho=0.81", ".param alpha=2"]
    text = lines(dict(RECORD, params={"alpha": 2, "chan_rho": 0.81}))
    assert text[-2:] == [".param alpha=2", ".param chan_rho=0.81"]


def test_values_keep_their_spelling():
    text = lines(dict(RECORD, vdd=1.0, temp=27.0, params={"chan_rho": 1.0}))
    assert ".param vdd=1.0" in text
    assert ".temp 27.0" in text
    assert text[-1] == ".param chan_rho=1.0"


@pytest.mark.parametrize("key", ["name", "process", "vdd", "temp"])
def test_record_without_a_required_key_fails(key):
    record = {name: value for name, value in RECORD.items() if name != key}
    with pytest.raises(spice.SimulationError, match=key):
        spice.corner_header(record, "probe")


def test_a_niced_run_starts_ngspice_under_nice(monkeypatch, tmp_path):
    commands = []

    def run(command, **options):
        commands.append(command)
        return types.SimpleNamespace(returncode=0, stdout="x = 1\n", stderr="")

    monkeypatch.setattr(spice.subprocess, "run", run)
    deck = "* title\n.end\n"
    assert spice.run_deck(deck, tmp_path / "plain", corner="tt") == {"x": 1.0}
    spice.run_deck(deck, tmp_path / "niced", corner="tt", nice=10)
    assert commands == [["ngspice", "-b", "deck.sp"], ["nice", "-n", "10", "ngspice", "-b", "deck.sp"]]
