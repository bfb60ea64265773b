import math
import os

import pytest

from aalvane import spice, tswitch

FIT = os.path.join(os.path.dirname(os.path.dirname(__file__)), "tables", "tswitch_fit.yaml")
NMOS = "sg13_hv_nmos"


@pytest.fixture(scope="module")
def fit():
    return tswitch.read_fit(FIT)


def single_device_decks(width, length):
    """Ron of one NMOS at every corner at 85 C, and its inner-device leakage at every corner at 27 C."""
    decks = []
    size = f"{NMOS} w={width:g} l={length:g} ng=1"
    for corner in spice.PROCESS_CORNERS:
        decks.append(spice.Deck(
            name=f"ron_{corner}", title=f"Ron of one NMOS at {corner}, 85 C", corner=corner, temp=85,
            circuit=f"Vdd vdd 0 3.3\nVcm vcm 0 1.2\nVd d 0 1.21\nXm d vdd vcm 0 {size}",
            control="op\nlet ron = 0.01/abs(i(vd))\nprint ron", expect=("ron",),
        ))
        decks.append(spice.Deck(
            name=f"leak_{corner}", title=f"Inner-device leakage of one NMOS at {corner}, 27 C", corner=corner, temp=27,
            circuit=f"Vcm vcm 0 1.2\nVd d 0 1.2\nXm d 0 vcm 0 {size}",
            control="op\nlet leak = abs(i(vd))\nprint leak", expect=("leak",), leakage=True,
        ))
    return decks


def test_fitted_point_against_a_direct_run(fit, tmp_path):
    # 3 um lies between the swept 2 um and 4 um, so this tests the fit and not a stored point
    width, length = 3e-6, 0.5e-6
    results = spice.run(single_device_decks(width, length), str(tmp_path))
    ron = max(results[f"ron_{c}"].values["ron"] for c in spice.PROCESS_CORNERS)
    leak = max(results[f"leak_{c}"].values["leak"] for c in spice.PROCESS_CORNERS)

    predicted_ron = tswitch.predict_ron(fit, NMOS, width, length)
    predicted_leak = tswitch.predict_leakage(fit, NMOS, "inner", 27, predicted_ron, length)
    print(f"Ron {ron:.1f} ohm direct, {predicted_ron:.1f} ohm fitted; leakage {leak * 1e15:.3f} fA direct, "
          f"{predicted_leak * 1e15:.3f} fA fitted")
    assert predicted_ron == pytest.approx(ron, rel=0.05)
    assert predicted_leak == pytest.approx(leak, rel=0.05)


def test_worst_corner_is_ss_for_ron(fit):
    assert fit["devices"][NMOS]["ron"]["corners"] == ["ss"]


def test_fit_recovers_a_power_law():
    # 2 fA at 1 kohm, falling as 1/Ron: c0 = log10(2e-15), c1 = -1, c2 = 0
    rons = [0.5, 1.0, 2.0, 4.0, 8.0]
    leaks = [2e-15 / r for r in rons]
    coefficients, residual = tswitch.fit_log(rons, leaks)
    assert coefficients[0] == pytest.approx(math.log10(2e-15), abs=1e-9)
    assert coefficients[1] == pytest.approx(-1.0, abs=1e-9)
    assert coefficients[2] == pytest.approx(0.0, abs=1e-9)
    assert residual < 1e-9


def synthetic(tt, ss):
    geometry = (4e-6, 0.5e-6)
    figures = {NMOS: {c: {27: {"inner": {geometry: 1e-15}}} for c in spice.PROCESS_CORNERS}}
    figures[NMOS]["tt"][27]["inner"][geometry] = tt
    figures[NMOS]["ss"][27]["inner"][geometry] = ss
    return tswitch.worst(figures, NMOS, 27, "inner", max)[geometry]


def test_worst_picks_the_greatest_in_either_order():
    assert synthetic(3e-15, 2e-15) == ("tt", 3e-15)
    assert synthetic(2e-15, 3e-15) == ("ss", 3e-15)


def test_leakage_falls_as_ron_rises(fit):
    low = tswitch.predict_leakage(fit, NMOS, "inner", 27, 500.0, 0.5e-6)
    high = tswitch.predict_leakage(fit, NMOS, "inner", 27, 2000.0, 0.5e-6)
    assert high < low


def test_leakage_deck_sets_gmin():
    on, off = tswitch.sweep_decks(NMOS, "tt", 27)
    assert not on.leakage
    assert off.leakage and ".option gmin=1e-18" in off.text()


@pytest.mark.parametrize("call, words", [
    (lambda f: tswitch.predict_ron(f, NMOS, 4e-6, 0.6e-6), ["l = 6e-07"]),
    (lambda f: tswitch.predict_ron(f, "nokit_nmos", 4e-6, 0.5e-6), ["nokit_nmos"]),
    (lambda f: tswitch.predict_ron(f, NMOS, -1e-6, 0.5e-6), ["width"]),
    (lambda f: tswitch.predict_leakage(f, NMOS, "gate", 27, 1e3, 0.5e-6), ["gate"]),
    (lambda f: tswitch.predict_leakage(f, NMOS, "inner", 40, 1e3, 0.5e-6), ["40 C"]),
    (lambda f: tswitch.predict_leakage(f, NMOS, "inner", 27, 0.0, 0.5e-6), ["ron"]),
])
def test_bad_question_is_refused(fit, call, words):
    with pytest.raises(tswitch.FitError) as caught:
        call(fit)
    for word in words:
        assert word in str(caught.value)


def test_missing_garbled_and_foreign_files_are_refused(tmp_path):
    with pytest.raises(tswitch.FitError, match="can't be read"):
        tswitch.read_fit(str(tmp_path / "absent.yaml"))
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text(open(FIT).read().replace("devices:", "devices: [", 1))
    with pytest.raises(tswitch.FitError, match="garbled"):
        tswitch.read_fit(str(garbled))
    foreign = tmp_path / "foreign.yaml"
    foreign.write_text("devices: {}\n")
    with pytest.raises(tswitch.FitError, match="not a fit file"):
        tswitch.read_fit(str(foreign))


def test_failed_sweep_writes_no_fit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    output = tmp_path / "fit.yaml"
    assert tswitch.main([str(output), "--runs", str(tmp_path / "runs"), "--jobs", "1"]) == 1
    assert capsys.readouterr().err.startswith("aalvane.tswitch: ")
    assert not output.exists()
