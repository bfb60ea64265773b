import csv
import os

import pytest

from aalvane import sheets
from aalvane.sheets import Prediction, SheetError

CASES = os.path.join(os.path.dirname(__file__), "cases", "sheets")


def case(name):
    return os.path.join(CASES, name)


# unit conversion from the name's suffix

def test_qref_in_fc_against_hand_value():
    # 1 pF at 1 V holds 1 pC, which is 1000 fC
    assert sheets.from_named("rate.qref_fc", 1000) == pytest.approx(1e-12, rel=1e-12, abs=0)
    assert sheets.to_named("rate.qref_fc", 1e-12) == pytest.approx(1000, rel=1e-12, abs=0)


def test_leakage_in_fa():
    assert sheets.to_named("leak.sum_leak_fa", 2.5e-14) == pytest.approx(25, rel=1e-12, abs=0)
    assert sheets.from_named("leak.sum_leak_fa", 25) == pytest.approx(2.5e-14, rel=1e-12, abs=0)


@pytest.mark.parametrize("figure, named, si", [
    ("dc.idd_ua", 120, 1.2e-4),
    ("dc.offset_mv", 1.5, 1.5e-3),
    ("dc.offset_mv", -0.4, -4e-4),
    ("integrator.area_um2", 15000, 1.5e-8),
    ("ac.ugf_mhz", 12, 1.2e7),
    ("ac.gain_db", 72, 72),
])
def test_named_and_si_both_ways(figure, named, si):
    assert sheets.from_named(figure, named) == pytest.approx(si, rel=1e-12, abs=0)
    assert sheets.to_named(figure, si) == pytest.approx(named, rel=1e-12, abs=0)


@pytest.mark.parametrize("figure, words", [
    ("ac.gain_dbv", ["ac.gain_dbv", "unknown", "'_dbv'"]),
    ("leak.sum_leak_FA", ["leak.sum_leak_FA", "unknown", "'_FA'"]),
    ("loop.pm", ["loop.pm", "no unit suffix"]),
    ("sum_leak_fa", ["sum_leak_fa", "BENCH.NAME"]),
    ("", ["BENCH.NAME"]),
])
def test_figure_without_known_suffix_is_refused(figure, words):
    for convert in (sheets.to_named, sheets.from_named):
        with pytest.raises(SheetError) as caught:
            convert(figure, 1.0)
        for word in words:
            assert word in str(caught.value)


def test_value_that_is_not_a_number_is_refused():
    for value in ("25", float("nan"), True, None):
        with pytest.raises(SheetError, match="leak.sum_leak_fa"):
            sheets.to_named("leak.sum_leak_fa", value)


# number formats

@pytest.mark.parametrize("value, unit, text", [
    (2.5e-14, "A", "25 fA"),
    (1e-12, "C", "1 pC"),
    (999.96e-15, "A", "1 pA"),
    (1.2e-4, "A", "120 µA"),
    (-1.5e-3, "V", "-1.5 mV"),
    (1.23456e7, "Hz", "12.35 MHz"),
    (1.5e-8, "m²", "1.5e-08 m²"),
    (72.34, "dB", "72.34 dB"),
    (0, "V", "0 V"),
])
def test_engineering_prefix(value, unit, text):
    assert sheets.engineering(value, unit) == text


def test_four_significant_digits():
    assert sheets.significant(15000) == "15000"
    assert sheets.significant(123456) == "123500"
    assert sheets.significant(0.0012345) == "0.001234"
    assert sheets.significant(1.23456e-14) == "1.235e-14"
    assert sheets.significant(1000.0000000000001) == "1000"


# writing and reading

PREDICTIONS = [
    Prediction("rate.qref_fc", "Qref = Cref*Vref", 1e-12, "tt"),
    Prediction("leak.sum_leak_fa", "I = 2*Ijunction", 3.8e-15, "ff", "gates not modelled, so | low"),
    Prediction("dc.idd_ua", "Idd = Itail + 2*Ibranch + Ibias", 1.2e-4, "tt"),
    Prediction("dc.offset_mv", "sigma = sqrt(2*Ap**2/WLp)", 1.234567e-3, "tt"),
    Prediction("integrator.area_um2", "A = Acap + Aota", 1.5e-8, ""),
]
NOT_PREDICTED = [("padleak.leak_fa", "the neighbour block is not sized yet")]


def test_round_trip(tmp_path):
    sheets.write_prediction(str(tmp_path), "beam_loss", PREDICTIONS, NOT_PREDICTED)
    assert sorted(os.listdir(tmp_path)) == ["prediction.csv", "prediction.md"]

    back = sheets.read_prediction(str(tmp_path / "prediction.csv"))
    assert [p.figure for p in back] == [p.figure for p in PREDICTIONS]
    for read, written in zip(back, PREDICTIONS):
        assert read.value == pytest.approx(written.value, rel=5e-4, abs=0)
        assert (read.equation, read.corner, read.note) == (written.equation, written.corner, written.note)

    with open(tmp_path / "prediction.csv", encoding="utf-8", newline="") as source:
        rows = list(csv.DictReader(source))
    assert rows[0]["value"] == "1000" and rows[0]["unit"] == "fC"
    assert rows[0]["value_si"] == "1e-12" and rows[0]["si_unit"] == "C"
    assert rows[3]["value"] == "1.235" and rows[3]["unit"] == "mV"
    assert rows[-1]["figure"] == "padleak.leak_fa"
    assert rows[-1]["value"] == rows[-1]["value_si"] == ""
    assert rows[-1]["note"] == "the neighbour block is not sized yet"


def test_markdown_sheet(tmp_path):
    sheets.write_prediction(str(tmp_path), "area_monitor", PREDICTIONS, NOT_PREDICTED)
    page = (tmp_path / "prediction.md").read_text(encoding="utf-8")
    assert page.splitlines()[0] == "# Predicted figures of area_monitor"
    assert "| rate.qref_fc | 1000 fC | 1 pC | `Qref = Cref*Vref` | tt |  |" in page
    assert "| leak.sum_leak_fa | 3.8 fA | 3.8 fA |" in page
    assert "| dc.idd_ua | 120 µA | 120 µA |" in page
    assert "| integrator.area_um2 | 15000 µm² | 1.5e-08 m² |" in page
    assert "gates not modelled, so \\| low" in page
    assert "- padleak.leak_fa: the neighbour block is not sized yet" in page


def test_hand_written_sheet():
    back = sheets.read_prediction(case("good.csv"))
    assert [p.figure for p in back] == ["rate.qref_fc", "leak.sum_leak_fa", "dc.idd_ua"]
    assert back[0].value == pytest.approx(1e-12, rel=1e-12, abs=0)
    assert back[1].value == pytest.approx(2.5e-14, rel=1e-12, abs=0)
    assert back[1].note == "gate current not modelled, so low"
    assert back[2].value == pytest.approx(1.2e-4, rel=1e-12, abs=0)


@pytest.mark.parametrize("prediction, not_predicted, words", [
    (Prediction("ac.gain_dbv", "A0 = gm1*Rout", 3162, "tt"), [], ["ac.gain_dbv", "'_dbv'"]),
    (Prediction("rate.qref_fc", "", 1e-12, "tt"), [], ["rate.qref_fc", "equation"]),
    (Prediction("rate.qref_fc", "Qref = Cref*Vref", float("inf"), "tt"), [], ["rate.qref_fc", "finite"]),
    (Prediction("rate.qref_fc", "Qref = Cref*Vref", 1e-12, "tt", "two\nlines"), [], ["rate.qref_fc", "one line"]),
    (Prediction("rate.qref_fc", "Qref = Cref*Vref", 1e-12, "tt"), [("rate.qref_fc", "twice")], ["rate.qref_fc", "twice"]),
    (Prediction("rate.qref_fc", "Qref = Cref*Vref", 1e-12, "tt"), [("padleak.leak_fa", " ")], ["padleak.leak_fa", "reason"]),
    (Prediction("rate.qref_fc", "Qref = Cref*Vref", 1e-12, "tt"), [("padleak.leak", "later")], ["padleak.leak", "suffix"]),
])
def test_bad_prediction_writes_nothing(tmp_path, prediction, not_predicted, words):
    with pytest.raises(SheetError) as caught:
        sheets.write_prediction(str(tmp_path), "beam_loss", [prediction], not_predicted)
    for word in words:
        assert word in str(caught.value)
    assert os.listdir(tmp_path) == []


def test_one_figure_at_two_corners(tmp_path):
    leakage = [
        Prediction("leak.sum_leak_fa", "I = 2*Ijunction", 3.8e-15, "worst at 27 C"),
        Prediction("leak.sum_leak_fa", "I = 2*Ijunction", 3.2e-14, "worst at 85 C"),
    ]
    sheets.write_prediction(str(tmp_path), "beam_loss", leakage, [])
    back = sheets.read_prediction(str(tmp_path / "prediction.csv"))
    assert [(p.corner, p.value) for p in back] == [("worst at 27 C", 3.8e-15), ("worst at 85 C", 3.2e-14)]

    with pytest.raises(SheetError, match="leak.sum_leak_fa at corner worst at 27 C: given twice"):
        sheets.write_prediction(str(tmp_path / "again"), "beam_loss", [leakage[0], leakage[0]], [])
    assert not (tmp_path / "again").exists()


@pytest.mark.parametrize("name, words", [
    ("garbled_quote.csv", ["line 3", "garbled"]),
    ("short_row.csv", ["line 3", "6 fields, not 8"]),
    ("missing_column.csv", ["line 1", "'corner'", "missing"]),
    ("duplicate.csv", ["line 4", "rate.qref_fc at corner tt", "first on line 2"]),
    ("bad_number.csv", ["line 3", "'value'", "120u"]),
    ("unknown_suffix.csv", ["line 3", "ac.gain_dbv", "'_dbv'"]),
    ("si_under_named.csv", ["line 2", "leak.sum_leak_fa", "2.5e-14 fA", "25 fA"]),
    ("no_reason.csv", ["line 2", "padleak.leak_fa", "no reason"]),
    ("predicted_and_not.csv", ["line 3", "rate.qref_fc", "first on line 2"]),
    ("not_and_predicted.csv", ["line 3", "rate.qref_fc at corner tt", "first on line 2"]),
    ("absent.csv", ["absent.csv", "can't be read"]),
])
def test_bad_sheet_is_refused_with_its_line(name, words):
    with pytest.raises(SheetError) as caught:
        sheets.read_prediction(case(name))
    for word in words:
        assert word in str(caught.value)


@pytest.mark.parametrize("text, words", [
    ("", ["line 1", "no header"]),
    ("figure,value_si,si_unit,value,unit,equation,corner,note,extra\n", ["line 1", "extra"]),
    ("figure,value_si,si_unit,value,unit,equation,corner,note\n\n", ["line 2", "0 fields"]),
    ("figure,value_si,si_unit,value,unit,equation,corner,note\n"
     "rate.qref_fc,1e-12,F,1000,fF,Qref = Cref*Vref,tt,\n", ["line 2", "C and fC"]),
    ("figure,value_si,si_unit,value,unit,equation,corner,note\n"
     "rate.qref_fc,1e-12,C,1000,fC,,tt,\n", ["line 2", "no equation"]),
    ("figure,value_si,si_unit,value,unit,equation,corner,note\n"
     "rate.qref_fc,1e-12,C,,fC,Qref = Cref*Vref,tt,\n", ["line 2", "'value'"]),
    ("figure,value_si,si_unit,value,unit,equation,corner,note\n"
     "rate.qref_fc,nan,C,1000,fC,Qref = Cref*Vref,tt,\n", ["line 2", "'value_si'", "nan"]),
    ("figure,value_si,si_unit,value,unit,equation,corner,note\n"
     'rate.qref_fc,1e-12,C,1000,fC,"Qref =\nCref*Vref",tt,\n', ["line 3", "more than one line"]),
])
def test_garbled_text_is_refused(tmp_path, text, words):
    path = tmp_path / "prediction.csv"
    path.write_text(text, encoding="utf-8")
    with pytest.raises(SheetError) as caught:
        sheets.read_prediction(str(path))
    for word in words:
        assert word in str(caught.value)


@pytest.mark.parametrize("value, taken", [("25.04", True), ("24.96", True), ("25.06", False), ("24.94", False)])
def test_named_value_must_match_si_value(tmp_path, value, taken):
    path = tmp_path / "prediction.csv"
    path.write_text(
        "figure,value_si,si_unit,value,unit,equation,corner,note\n"
        f"leak.sum_leak_fa,2.5e-14,A,{value},fA,I = 2*Ijunction,ff,\n",
        encoding="utf-8",
    )
    if taken:
        assert sheets.read_prediction(str(path))[0].value == pytest.approx(2.5e-14, rel=1e-12, abs=0)
    else:
        with pytest.raises(SheetError, match="line 2"):
            sheets.read_prediction(str(path))


# the measured sheet: signoff's values.csv and run logs

# values.csv, ac_tt_run.txt and loop_tt_command.txt are trimmed copies from
# build/signoff/frontend-beam_loss of `signoff run signoff/frontend.toml -D variant=beam_loss`
# with the leak bench; the logs are renamed because git ignores *.log.
AGREEMENT = os.path.join(os.path.dirname(__file__), "cases", "agreement")


def agreement_case(name):
    return os.path.join(AGREEMENT, name)


@pytest.fixture
def setup(tmp_path):
    os.makedirs(tmp_path / "signoff")
    for name in ("frontend.toml", "frontend.limits.toml"):
        with open(agreement_case(name), encoding="utf-8") as source:
            (tmp_path / "signoff" / name).write_text(source.read(), encoding="utf-8")
    return sheets.read_setup("signoff/frontend.toml", "beam_loss", str(tmp_path))


def values_with(tmp_path, old, new):
    with open(agreement_case("values.csv"), encoding="utf-8", newline="") as source:
        text = source.read()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new, 1), encoding="utf-8", newline="")
    return str(path)


def test_setup_of_the_copied_configuration(setup):
    assert setup.name == "frontend-beam_loss"
    assert setup.rows["leakage_85c"] == "leak.sum_leak_fa"
    assert setup.rows["area"] == "integrator.area_um2"
    assert setup.corners == ["tt", "ss", "ff", "sf", "fs", "ss_hot", "ff_cold"]
    assert setup.logs == {"ac": "run.log", "dc": "run.log", "loop": "command.log", "leak": "run.log"}


def test_copied_values_in_si_against_hand_values(setup):
    measured = sheets.read_values(agreement_case("values.csv"), setup)
    assert len(measured) == 25
    first = measured[0]
    assert (first.figure, first.where, first.netlist) == ("leak.sum_leak_fa", "tt", "layout")
    # 1.00765 fA
    assert first.value == pytest.approx(1.00765e-15, rel=1e-12, abs=0)

    by_where = {(m.figure, m.where): m.value for m in measured}
    assert by_where[("dc.idd_ua", "ss_hot")] == pytest.approx(1.0959872286e-4, rel=1e-12, abs=0)
    assert by_where[("dc.offset_mv", "tt, sigma of 40 samples")] == pytest.approx(9.574853024297352e-4, rel=1e-12, abs=0)
    assert by_where[("leak.sum_leak_fa", "ss temp=85")] == pytest.approx(1.01318e-14, rel=1e-12, abs=0)
    assert by_where[("integrator.area_um2", "the bounding box of integrator")] == pytest.approx(1.56708256e-8, rel=1e-12, abs=0)
    assert by_where[("ac.gain_db", "tt")] == 83.58186
    # one bench may print a figure several times at one corner
    assert [m.value for m in measured if m.figure == "loop.pm_deg"] == [75.962, 90.894, 74.817]


@pytest.mark.parametrize("old, new, words", [
    ("leakage,ss,1.04209,fA,layout", "leakage,ss,1.04209,fA", ["line 3", "4 fields, not 5"]),
    ("leakage,ss,1.04209,fA", "leakage,ss,1.04209 fA,fA", ["line 3", "'value'", "1.04209 fA"]),
    ("leakage,ss,1.04209,fA", "leakage,ss,nan,fA", ["line 3", "'value'", "nan"]),
    ("supply_current,ss,109.33860509,uA", "supply_current,ss,109.33860509,mA", ["line 14", "'mA'", "dc.idd_ua", "uA"]),
    ("leakage,ss,1.04209,fA", "leakage,ss,1.04209,pA", ["line 3", "'pA'", "fA"]),
    ("leakage,ss,1.04209,fA", "leak,ss,1.04209,fA", ["line 3", "no [[spec]] row 'leak'"]),
    ("leakage,ss,", "leakage,,", ["line 3", "not where"]),
    ("row,where,value,unit,netlist", "row,where,value,unit", ["line 1", "columns"]),
    ('"tt, sigma of 40 samples"', '"tt, sigma of 40 samples"x', ["line 20", "garbled"]),
])
def test_garbled_values_are_refused_with_their_line(tmp_path, setup, old, new, words):
    path = values_with(tmp_path, old, new)
    with pytest.raises(SheetError) as caught:
        sheets.read_values(path, setup)
    for word in words:
        assert word in str(caught.value)


def test_unknown_suffix_of_a_row_is_refused(tmp_path, setup):
    setup.rows["leakage"] = "leak.sum_leak_fx"
    with pytest.raises(SheetError) as caught:
        sheets.read_values(agreement_case("values.csv"), setup)
    for word in ("line 2", "leakage", "leak.sum_leak_fx", "'_fx'"):
        assert word in str(caught.value)


def test_missing_values_are_refused(tmp_path, setup):
    with pytest.raises(SheetError, match="values.csv: can't be read"):
        sheets.read_values(str(tmp_path / "values.csv"), setup)


@pytest.mark.parametrize("figure, unit", [
    ("dc.idd_ua", "uA"), ("integrator.area_um2", "um2"), ("leak.sum_leak_fa", "fA"),
    ("dc.offset_mv", "mV"), ("ac.gain_db", "dB"), ("loop.pm_deg", "deg"), ("rate.linearity_pct", "%"),
])
def test_units_as_the_limits_file_spells_them(figure, unit):
    assert sheets.signoff_unit(figure) == unit


CORNERS = ["tt", "ss", "ff", "sf", "fs", "ss_hot", "ff_cold"]


@pytest.mark.parametrize("folder, where", [
    ("tt", "tt"),
    ("ss_hot", "ss_hot"),
    ("tt_temp_85", "tt temp=85"),
    ("ss_temp_85", "ss temp=85"),
    ("ss_hot_temp_85", "ss_hot temp=85"),
    ("ff_cold_temp_-40_vdd_3.0", "ff_cold temp=-40 vdd=3.0"),
    ("tt_sample_12", None),
    ("tt_temp_85_sample_3", None),
])
def test_where_of_a_run_folder(folder, where):
    assert sheets.run_where(folder, CORNERS) == where


@pytest.mark.parametrize("folder", ["typical", "tt_temp", "tt_85_temp", "ss_hot_x"])
def test_unknown_run_folder_is_refused(folder):
    with pytest.raises(SheetError, match=f"run folder {folder}"):
        sheets.run_where(folder, CORNERS)


def test_figure_from_a_deck_log():
    # ngspice prints ugf_mhz = 2.285557e+01, which is 22.85557 MHz
    assert sheets.log_values(agreement_case("ac_tt_run.txt"), "ac.ugf_mhz") == [
        (pytest.approx(2.285557e7, rel=1e-12, abs=0), agreement_case("ac_tt_run.txt") + " line 15"),
    ]
    assert sheets.log_values(agreement_case("ac_tt_run.txt"), "ac.idd_ua") == []


def test_figure_printed_three_times_in_a_command_log():
    values = [value for value, _ in sheets.log_values(agreement_case("loop_tt_command.txt"), "loop.pm_deg")]
    assert values == [75.962, 90.894, 74.817]


def test_log_line_without_a_number_is_refused(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: ngspice\nugf_mhz = failed\n", encoding="utf-8")
    with pytest.raises(SheetError) as caught:
        sheets.log_values(str(log), "ac.ugf_mhz")
    for word in ("line 2", "ugf_mhz", "'failed'"):
        assert word in str(caught.value)


def make_runs(tmp_path, runs):
    spec = tmp_path / "results" / "spec"
    for folder, log, text in runs:
        (spec / folder).mkdir(parents=True)
        (spec / folder / log).write_text(text, encoding="utf-8")
    with open(agreement_case("values.csv"), encoding="utf-8", newline="") as source:
        (spec / "values.csv").write_text(source.read(), encoding="utf-8", newline="")
    return str(tmp_path / "results")


def test_logs_are_read_for_a_figure_that_no_row_holds(tmp_path, setup):
    with open(agreement_case("ac_tt_run.txt"), encoding="utf-8") as source:
        log = source.read()
    results = make_runs(tmp_path, [
        ("ac/tt", "run.log", log),
        ("ac/ss_temp_85", "run.log", "ugf_mhz = 1.9e+01\n"),
        ("ac/tt_sample_1", "run.log", "ugf_mhz = 9.9e+01\n"),
        ("loop/tt", "command.log", "pm_deg = 10\n"),
    ])
    measured = sheets.read_measured(results, setup, ["ac.ugf_mhz", "loop.pm_deg", "rate.qref_fc"])
    logged = [(m.figure, m.where, m.value, m.netlist) for m in measured[25:]]
    assert logged == [
        ("ac.ugf_mhz", "ss temp=85", pytest.approx(1.9e7, rel=1e-12, abs=0), ""),
        ("ac.ugf_mhz", "tt", pytest.approx(2.285557e7, rel=1e-12, abs=0), ""),
    ]
    assert measured[-1].source.endswith(os.path.join("spec", "ac", "tt", "run.log") + " line 15")


def test_run_folder_without_its_log_is_refused(tmp_path, setup):
    results = make_runs(tmp_path, [("ac/tt", "command.log", "ugf_mhz = 22\n")])
    with pytest.raises(SheetError, match=r"run\.log: can't be read"):
        sheets.read_measured(results, setup, ["ac.ugf_mhz"])


def test_measured_csv(tmp_path, setup):
    measured = sheets.read_values(agreement_case("values.csv"), setup)[:1]
    sheets.write_measured(str(tmp_path), measured, "values.csv", "# page\n")
    lines = (tmp_path / "measured.csv").read_text(encoding="utf-8").splitlines()
    assert lines[0] == "# written by aalvane.checks.agreement from values.csv, do not edit"
    assert lines[1] == "figure,where,value_si,si_unit,value,unit,netlist,source"
    assert lines[2].startswith("leak.sum_leak_fa,tt,1.00765e-15,A,1.00765,fA,layout,")
    assert (tmp_path / "measured.md").read_text(encoding="utf-8") == "# page\n"


def test_read_sheet_keeps_the_reasons():
    predictions, not_predicted = sheets.read_sheet(case("good.csv"))
    assert len(predictions) == 3
    assert not_predicted == [("padleak.leak_fa", "the neighbour block is not sized yet")]
