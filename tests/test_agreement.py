import math
import os
import shutil

import pytest

from aalvane import sheets
from aalvane.checks import agreement
from aalvane.sheets import Measurement, Prediction

# The sign-off inputs are trimmed copies from build/signoff/frontend-beam_loss of
# `signoff run signoff/frontend.toml -D variant=beam_loss` with the leak bench.
# prediction.csv holds the lines of build/beam_loss/prediction.csv whose figures that run measured.
CASES = os.path.join(os.path.dirname(__file__), "cases", "agreement")
CORNERS = ["tt", "ss", "ff", "sf", "fs", "ss_hot", "ff_cold"]
RESULTS = os.path.join("build", "signoff", "frontend-beam_loss", "spec")
GAIN = Prediction("ac.gain_db", "A0 = Rout*gm1", 81.56, "tt")


@pytest.fixture
def project(tmp_path):
    """A project folder as the check reads it after `make signoff-beam_loss`."""
    places = {
        "frontend.toml": "signoff/frontend.toml",
        "frontend.limits.toml": "signoff/frontend.limits.toml",
        "prediction.csv": "build/beam_loss/prediction.csv",
        "values.csv": f"{RESULTS}/values.csv",
        "ac_tt_run.txt": f"{RESULTS}/ac/tt/run.log",
        "loop_tt_command.txt": f"{RESULTS}/loop/tt/command.log",
    }
    for name, place in places.items():
        os.makedirs(os.path.dirname(tmp_path / place), exist_ok=True)
        shutil.copyfile(os.path.join(CASES, name), tmp_path / place)
    (tmp_path / "signoff" / "pending").write_text(
        "aalvane:miss:*                            a case that fails stays in as a listed miss\n", encoding="utf-8")
    return tmp_path


def run(project, capsys):
    code = agreement.main(["beam_loss", "--root", str(project)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def add_predictions(project, *added):
    path = str(project / "build" / "beam_loss" / "prediction.csv")
    predictions, not_predicted = sheets.read_sheet(path)
    sheets.write_prediction(str(project / "build" / "beam_loss"), "beam_loss", predictions + list(added), not_predicted)


def list_miss(project, row):
    with open(project / "signoff" / "pending", "a", encoding="utf-8") as pending:
        pending.write(row + "\n")


def measured(figure, *pairs):
    return [Measurement(figure, where, value, "layout", "test") for where, value in pairs]


# the 20 % limit

@pytest.mark.parametrize("predicted, verdict", [
    (119.9e-6, "agrees"), (120.1e-6, "differs"),
    (80.1e-6, "agrees"), (79.9e-6, "differs"),
])
def test_limit_from_above_and_below(predicted, verdict):
    prediction = Prediction("dc.idd_ua", "Idd", predicted, "tt")
    comparison = agreement.compare(prediction, measured("dc.idd_ua", ("tt", 100e-6)), CORNERS)
    assert comparison.verdict == verdict
    assert comparison.difference == pytest.approx(abs(predicted - 100e-6) / 100e-6, rel=1e-9)


def test_gain_in_db_against_hand_value():
    # 10^((81.56 - 83.58)/20) = 0.7925 of the measured gain, so 20.8 % off, although the dB numbers are 2.4 % apart
    assert agreement.difference("ac.gain_db", 81.56, 83.58) == pytest.approx(0.2075, abs=1e-4)
    comparison = agreement.compare(GAIN, measured("ac.gain_db", ("tt", 83.58)), CORNERS)
    assert comparison.verdict == "differs"


@pytest.mark.parametrize("ratio, verdict", [(1.199, "agrees"), (1.201, "differs"), (0.801, "agrees"), (0.799, "differs")])
def test_db_limit_on_the_linear_gain(ratio, verdict):
    prediction = Prediction("ac.gain_db", "A0", 80 + 20 * math.log10(ratio), "tt")
    comparison = agreement.compare(prediction, measured("ac.gain_db", ("tt", 80.0)), CORNERS)
    assert comparison.verdict == verdict


def test_phase_in_degrees_compared_plainly():
    assert agreement.difference("loop.pm_deg", 60, 75) == pytest.approx(0.2, rel=1e-12)


# corner forms

LEAKAGE = [("tt", 1.00e-15), ("ss", 1.50e-15), ("ff", 1.10e-15), ("sf", 1.05e-15), ("fs", 1.02e-15)]


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_is_picked_in_either_order(order):
    # 1.45 fA is 3 % from the greatest, 1.5 fA at ss, and 45 % from the least
    prediction = Prediction("leak.sum_leak_fa", "I", 1.45e-15, "greatest of tt ss ff sf fs")
    comparison = agreement.compare(prediction, measured("leak.sum_leak_fa", *LEAKAGE[::order]), CORNERS)
    assert (comparison.shown.where, comparison.verdict, comparison.among) == ("ss", "agrees", 5)


@pytest.mark.parametrize("order", [1, -1])
def test_least_is_picked_in_either_order(order):
    # 1.05 fA is 5 % from the least, 1.0 fA at tt, and 30 % from the greatest
    prediction = Prediction("leak.sum_leak_fa", "I", 1.05e-15, "least of tt ss ff sf fs")
    comparison = agreement.compare(prediction, measured("leak.sum_leak_fa", *LEAKAGE[::order]), CORNERS)
    assert (comparison.shown.where, comparison.verdict) == ("tt", "agrees")


def test_greatest_at_a_condition_reads_only_those_runs():
    values = measured("leak.sum_leak_fa", *LEAKAGE) + measured(
        "leak.sum_leak_fa", *[(f"{corner} temp=85", 10 * value) for corner, value in LEAKAGE[::-1]])
    prediction = Prediction("leak.sum_leak_fa", "I", 14e-15, "greatest of tt ss ff sf fs at temp=85")
    comparison = agreement.compare(prediction, values, CORNERS)
    assert comparison.shown.where == "ss temp=85"
    assert comparison.shown.value == pytest.approx(15e-15, abs=0)
    assert comparison.verdict == "agrees"


@pytest.mark.parametrize("order", [1, -1])
def test_all_fails_on_one_bad_corner(order):
    values = [(corner, 109.5e-6) for corner in CORNERS]
    values[5] = ("ss_hot", 150e-6)
    prediction = Prediction("dc.idd_ua", "Idd", 110e-6, "all")
    comparison = agreement.compare(prediction, measured("dc.idd_ua", *values[::order]), CORNERS)
    assert (comparison.verdict, comparison.shown.where) == ("differs", "ss_hot")
    assert comparison.difference == pytest.approx(40 / 150, rel=1e-9)
    assert len(comparison.values) == 7


def test_every_value_at_one_corner_must_agree():
    # the loop bench prints pm_deg for three states at each corner
    prediction = Prediction("loop.pm_deg", "pm", 76, "tt")
    comparison = agreement.compare(prediction, measured("loop.pm_deg", ("tt", 75.962), ("tt", 90.894), ("tt", 74.817)), CORNERS)
    assert comparison.verdict == "agrees"
    assert comparison.shown.value == 90.894
    lower = Prediction("loop.pm_deg", "pm", 70, "tt")
    comparison = agreement.compare(lower, measured("loop.pm_deg", ("tt", 75.962), ("tt", 90.894)), CORNERS)
    assert comparison.verdict == "differs"


@pytest.mark.parametrize("corner, why", [
    ("worst of five at 27 C", "nothing measured at 'worst of five at 27 C'"),
    ("", "nothing measured at ''"),
    ("greatest of tt ss ff sf fs at temp=85", "nothing measured at tt temp=85, ss temp=85"),
    ("greatest of tt ss typical", "no corner typical"),
    ("all", "nothing measured at ss_hot, ff_cold"),
])
def test_corner_that_finds_nothing_has_no_twin(corner, why):
    prediction = Prediction("leak.sum_leak_fa", "I", 1e-15, corner)
    values = measured("leak.sum_leak_fa", *LEAKAGE, ("ff temp=85", 1e-14), ("sf temp=85", 1e-14), ("fs temp=85", 1e-14))
    comparison = agreement.compare(prediction, values, CORNERS)
    assert comparison.verdict == "no twin"
    assert why in comparison.why


def test_greatest_of_fewer_corners_than_named_has_no_twin():
    prediction = Prediction("leak.sum_leak_fa", "I", 1.5e-15, "greatest of tt ss ff sf fs")
    comparison = agreement.compare(prediction, measured("leak.sum_leak_fa", *LEAKAGE[:4]), CORNERS)
    assert (comparison.verdict, comparison.why) == ("no twin", "nothing measured at fs")


# the check of a variant

def test_copied_run_agrees(project, capsys):
    code, out, err = run(project, capsys)
    assert (code, err) == (0, "")
    assert out.splitlines()[-1] == "AGREEMENT PASS"
    assert "ac.ugf_mhz" in out and "22.86 MHz at tt" in out

    page = (project / "build" / "beam_loss" / "measured.md").read_text(encoding="utf-8")
    assert page.splitlines()[0] == "# Predicted and measured figures of beam_loss"
    assert "Written by aalvane.checks.agreement from build/beam_loss/prediction.csv, " in page
    assert "for ac.ugf_mhz and signoff/pending." in page
    assert ("| leak.sum_leak_fa | greatest of tt ss ff sf fs | `I_leak = 2*I_inner(Ron, L)` | 1.038 fA"
            " | 1.042 fA at ss (greatest of 5) | 0.4 % | agrees |") in page
    assert "| dc.idd_ua | all | `Idd = 3*IBIAS + 2*Ibranch + Itail` | 110 µA | 109.3 µA at ff_cold (farthest of 7) | 0.6 % | agrees |" in page
    # not predicted: shown with its reason and its values, never failing
    assert ("| loop.pm_deg | the device tables hold no capacitances, so the non-dominant poles are not predicted"
            " | 74.82 deg at tt to 90.89 deg at tt, 3 values |") in page

    table = (project / "build" / "beam_loss" / "measured.csv").read_text(encoding="utf-8").splitlines()
    assert table[0].startswith("# written by aalvane.checks.agreement from build/beam_loss/prediction.csv")
    assert f"ac.ugf_mhz,tt,2.28556e+07,Hz,22.8556,MHz,,{RESULTS}/ac/tt/run.log line 15" in table


def test_figure_from_a_log_can_fail(project, capsys):
    add_predictions(project, Prediction("ac.ugf_mhz", "f_u", 30e6, "ss"))
    log = project / RESULTS / "ac" / "ss" / "run.log"
    os.makedirs(log.parent)
    log.write_text("ugf_mhz             =  2.240342e+01\n", encoding="utf-8")
    code, out, _ = run(project, capsys)
    assert code == 1
    assert out.splitlines()[-1] == "AGREEMENT FAIL: ac.ugf_mhz at ss differs by 33.9 %"


def test_figure_with_no_twin_fails(project, capsys):
    add_predictions(project, Prediction("rate.qref_fc", "Qref = Cref*Vref", 999.6e-15, "tt"))
    code, out, _ = run(project, capsys)
    assert code == 1
    assert out.splitlines()[-1] == "AGREEMENT FAIL: rate.qref_fc at tt has no simulated twin (not measured)"


def test_listed_miss_is_open(project, capsys):
    add_predictions(project, GAIN)
    list_miss(project, "aalvane:miss:agreement_beam_loss_ac_gain_db   the gain law leaves out the cascode's own gain")
    code, out, _ = run(project, capsys)
    assert code == 0
    assert out.splitlines()[-1] == "AGREEMENT OPEN (1 listed miss)"
    page = (project / "build" / "beam_loss" / "measured.md").read_text(encoding="utf-8")
    assert "| ac.gain_db | tt | `A0 = Rout*gm1` | 81.56 dB | 83.58 dB at tt | 20.8 % | open (differs) |" in page


def test_listed_miss_covers_no_other_variant(project, capsys):
    add_predictions(project, GAIN)
    list_miss(project, "aalvane:miss:agreement_area_monitor_ac_gain_db   the gain law leaves out the cascode's own gain")
    code, out, _ = run(project, capsys)
    assert code == 1
    assert out.splitlines()[-1] == "AGREEMENT FAIL: ac.gain_db at tt differs by 20.8 %"


def test_listed_row_that_agrees_fails(project, capsys):
    list_miss(project, "aalvane:miss:agreement_beam_loss_dc_idd_ua   the supply current was off once")
    code, out, _ = run(project, capsys)
    assert code == 1
    assert out.splitlines()[-1] == (
        "AGREEMENT FAIL: aalvane:miss:agreement_beam_loss_dc_idd_ua: dc.idd_ua agrees, so the row must be removed")


def test_listed_row_of_a_figure_not_predicted_fails(project, capsys):
    list_miss(project, "aalvane:miss:agreement_beam_loss_loop_pm_deg   the poles are not predicted")
    code, out, _ = run(project, capsys)
    assert code == 1
    assert "loop.pm_deg is not predicted, so the row must be removed" in out.splitlines()[-1]


@pytest.mark.parametrize("row, words", [
    ("aalvane:miss:agreement_beam_loss_*   every figure of the beam-loss sheet", ["pending: line 2", "without *"]),
    ("aalvane:miss:agreement_beam_loss_ac_gain_db   open", ["pending: line 2", "reason"]),
])
def test_bad_pending_row_cannot_be_read(project, capsys, row, words):
    list_miss(project, row)
    code, out, err = run(project, capsys)
    assert (code, out) == (2, "")
    for word in words:
        assert word in err


def test_missing_values_cannot_be_read(project, capsys):
    os.remove(project / RESULTS / "values.csv")
    code, out, err = run(project, capsys)
    assert (code, out) == (2, "")
    assert err.startswith("AGREEMENT ERROR: ") and "values.csv: can't be read" in err
    assert not (project / "build" / "beam_loss" / "measured.csv").exists()


def test_missing_prediction_sheet_cannot_be_read(project, capsys):
    os.remove(project / "build" / "beam_loss" / "prediction.csv")
    code, _, err = run(project, capsys)
    assert code == 2
    assert "prediction.csv: can't be read" in err


@pytest.mark.parametrize("old, new, words", [
    ("leakage,ff,1.00352,fA,layout", "leakage,ff,1.00352,fA,layout,extra", ["line 4", "6 fields, not 5"]),
    ("leakage,ff,1.00352,fA", "leakage,ff,1.0O352,fA", ["line 4", "1.0O352"]),
    ("supply_current,tt,109.46131604,uA", "supply_current,tt,109.46131604,µA", ["line 13", "'µA'", "uA"]),
])
def test_garbled_values_cannot_be_read(project, capsys, old, new, words):
    path = project / RESULTS / "values.csv"
    text = path.read_text(encoding="utf-8")
    path.write_text(text.replace(old, new, 1), encoding="utf-8")
    code, out, err = run(project, capsys)
    assert (code, out) == (2, "")
    for word in words:
        assert word in err


def test_unknown_unit_suffix_cannot_be_read(project, capsys):
    limits = project / "signoff" / "frontend.limits.toml"
    limits.write_text(limits.read_text(encoding="utf-8").replace('"leak.sum_leak_fa"', '"leak.sum_leak_fx"'), encoding="utf-8")
    code, _, err = run(project, capsys)
    assert code == 2
    assert "unknown unit suffix '_fx'" in err


def test_unreadable_log_line_cannot_be_read(project, capsys):
    log = project / RESULTS / "ac" / "tt" / "run.log"
    log.write_text(log.read_text(encoding="utf-8").replace("2.285557e+01", "nan"), encoding="utf-8")
    code, _, err = run(project, capsys)
    assert code == 2
    assert "run.log: line 15, ugf_mhz" in err
