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


def test_a_singular_matrix_inside_a_completed_gmin_stepping_is_a_trial():
    spice.check_log((CASES / "strobe_rx_delay_recovered.log").read_text())
    trial = "\n".join(["Note: Starting dynamic gmin stepping", "Warning: singular matrix:  check node xvref.tap20",
                       "", "OSDI(debug) n.x1.nsg13_lv_nmos: PSP103VA: Vgs=1.7 has exceeded Vgs_max=1.6",
                       "Warning: singular matrix:  check node x1.tail", "Note: Dynamic gmin stepping completed"])
    spice.check_log(trial)
    assert spice.stepping_trials(trial.splitlines()) == {1, 4}
    # gmin stepping fails with singular matrices and source stepping then finds the point
    handed_on = "\n".join(["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
                           "Note: Starting true gmin stepping", "Warning: singular matrix:  check node n.x1.nsg13#NOI",
                           "Warning: True gmin stepping failed", "Note: Starting source stepping",
                           "Note: Source stepping completed"])
    spice.check_log(handed_on)
    assert spice.stepping_trials(handed_on.splitlines()) == {3}


@pytest.mark.parametrize("log", [
    "Warning: singular matrix:  check node xdriver_p.pg1\ncurrent_ua = 2.05e+03\n",
    "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x1.tail\n"
    "Warning: Dynamic gmin stepping failed\n",
    "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x1.tail\n",
    "Warning: singular matrix:  check node x1.tail\nNote: Starting dynamic gmin stepping\n"
    "Note: Dynamic gmin stepping completed\n",
    "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x1.tail\n"
    "Error: timestep too small\nNote: Dynamic gmin stepping completed\n",
    "Note: Starting true gmin stepping\nWarning: singular matrix:  check node x1.tail\n"
    "Warning: True gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\n",
])
def test_a_singular_matrix_outside_a_completed_gmin_stepping_fails(log):
    with pytest.raises(spice.SimulationError, match="singular matrix|timestep"):
        spice.check_log(log)


def test_the_receivers_unrecovered_operating_point_fails():
    with pytest.raises(spice.SimulationError, match="singular matrix"):
        spice.check_log((CASES / "strobe_rx_delay_singular.log").read_text())
