import os

import pytest

from aalvane import spice

DIVIDER = """
V1 top 0 3
R1 top middle 2k
R2 middle 0 1k
"""


def deck(name, control, **options):
    return spice.Deck(name=name, title=f"runner test {name}", circuit=DIVIDER, control=control, **options)


def test_values_and_folders(tmp_path):
    runs = [
        deck("divider", "op\nlet middle_v = v(middle)\nprint middle_v", expect=("middle_v",)),
        deck("current", "op\nlet supply_ua = -i(v1)*1e6\nprint supply_ua", expect=("supply_ua",)),
    ]
    results = spice.run(runs, str(tmp_path), jobs=2)
    assert results["divider"].values["middle_v"] == pytest.approx(1.0, rel=1e-6)
    assert results["current"].values["supply_ua"] == pytest.approx(1000.0, rel=1e-6)
    for name in ("divider", "current"):
        assert (tmp_path / name / "deck.sp").exists()
        assert (tmp_path / name / "run.log").exists()


def test_deck_loads_models_itself():
    text = deck("plain", "op").text()
    assert "cornerMOShv.lib mos_tt" in text
    assert "pre_osdi" in text and "psp103.osdi" in text
    assert "set num_threads=1" in text
    assert "gmin" not in text


def test_leakage_deck_sets_gmin_at_or_below_1e_18():
    text = deck("leak", "op", leakage=True).text()
    option = next(line for line in text.splitlines() if line.startswith(".option"))
    gmin = float(option.split("gmin=")[1].split()[0])
    assert gmin <= 1e-18


def test_table_is_read(tmp_path):
    control = "dc v1 0 3 1\nset wr_singlescale\nset wr_vecnames\nwrdata sweep.txt v(middle)"
    results = spice.run([deck("sweep", control, tables={"sweep.txt": ["v(middle)"]})], str(tmp_path))
    assert results["sweep"].tables["sweep.txt"]["v(middle)"] == pytest.approx([0, 1 / 3, 2 / 3, 1], abs=1e-9)


def test_failing_deck_raises(tmp_path):
    broken = spice.Deck(name="broken", title="runner test broken", circuit="X1 a 0 nosuchcell", control="op")
    with pytest.raises(spice.SpiceError, match="broken"):
        spice.run([broken], str(tmp_path))


def test_garbled_line_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="can't parse"):
        spice.run([deck("garbled", "op\necho gain_db = 12.3.4", expect=("gain_db",))], str(tmp_path))


def test_missing_value_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="no value for gain_db"):
        spice.run([deck("missing", "op\nlet other = 1\nprint other", expect=("gain_db",))], str(tmp_path))


def test_missing_table_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="was not written"):
        spice.run([deck("notable", "op", tables={"sweep.txt": ["v(middle)"]})], str(tmp_path))


def test_garbled_table_raises(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("v-sweep v(middle)\n0 0\n1 abc\n")
    with pytest.raises(spice.SpiceError, match="line 3"):
        spice.parse_table("garbled", str(path), ["v(middle)"])


def test_failure_line_in_log_raises():
    log = "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\nx = 1\n"
    with pytest.raises(spice.SpiceError, match="source stepping failed"):
        spice.parse_values("fallback", log)


def test_unknown_corner_and_twin_names_are_refused(tmp_path):
    with pytest.raises(spice.SpiceError, match="nokit"):
        deck("corner", "op", corner="nokit").text()
    with pytest.raises(spice.SpiceError, match="twice|two runs"):
        spice.run([deck("same", "op"), deck("same", "op")], str(tmp_path))


def test_missing_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="models are missing"):
        deck("nokit", "op").text()
    assert not os.path.exists(tmp_path / "nokit")
