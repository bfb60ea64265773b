import pytest

from aalvane import units
from aalvane.units import UnitError


# SPICE numbers

@pytest.mark.parametrize("text, value", [
    ("2u", 2e-6),
    ("100k", 1e5),
    ("1.5meg", 1.5e6),
    ("1.5m", 1.5e-3),
    ("1.5MEG", 1.5e6),
    ("20F", 2e-14),
    ("3.3", 3.3),
    ("2.5e-14", 2.5e-14),
    ("1e3p", 1e-9),
    (" -4n ", -4e-9),
    (7, 7.0),
])
def test_spice_suffix(text, value):
    assert units.si_value(text, "w") == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text, problem", [
    ("10uu", "not a number"),
    ("1.2.3", "not a number"),
    ("5x", "not a number"),
    ("2mil", "not a number"),
    ("", "not a number"),
    (True, "not a number"),
    (float("inf"), "not a finite number"),
    ("1e999", "not a finite number"),
])
def test_garbled_number_or_unknown_suffix_is_refused(text, problem):
    with pytest.raises(UnitError) as caught:
        units.si_value(text, "cell ota, device M1: field 'w'")
    assert str(caught.value) == f"cell ota, device M1: field 'w': {problem}: {text!r}"


def test_caller_chooses_the_error():
    class CallerError(ValueError):
        pass

    with pytest.raises(CallerError, match="not a number"):
        units.si_value("2q", "l", CallerError)


# figure units

def test_femtoamperes_both_ways():
    assert units.from_named("leak.sum_leak_fa", 20) == pytest.approx(2e-14, rel=1e-12, abs=0)
    assert units.to_named("leak.sum_leak_fa", 2e-14) == pytest.approx(20, rel=1e-12, abs=0)


def test_megahertz_both_ways():
    assert units.from_named("ac.ugf_mhz", 12) == pytest.approx(1.2e7, rel=1e-12, abs=0)
    assert units.to_named("ac.ugf_mhz", 1.2e7) == pytest.approx(12, rel=1e-12, abs=0)


def test_unit_of_and_limits_spelling():
    assert units.unit_of("dc.idd_ua") == ("A", 1e-6, "µA")
    assert units.signoff_unit("dc.idd_ua") == "uA"
    assert units.signoff_unit("ota.rout_kohm") == "kohm"


@pytest.mark.parametrize("figure, message", [
    ("ac.gain_dbv", "figure ac.gain_dbv: unknown unit suffix '_dbv'"),
    ("leak.sum_leak_FA", "figure leak.sum_leak_FA: unknown unit suffix '_FA'"),
    ("loop.pm", "figure loop.pm: the name has no unit suffix"),
    ("sum_leak_fa", "figure 'sum_leak_fa': not a name of the form BENCH.NAME"),
])
def test_figure_without_known_suffix_is_refused(figure, message):
    for convert in (units.to_named, units.from_named):
        with pytest.raises(UnitError) as caught:
            convert(figure, 1.0)
        assert str(caught.value) == message


# number formats

def test_engineering_prefix_only_where_it_reads_well():
    assert units.engineering(2e-14, "A") == "20 fA"
    assert units.engineering(1.5e-8, "m²") == "1.5e-08 m²"


@pytest.mark.parametrize("value, unit, text", [
    (2e-15, "A", "2 fA"),
    (0.999999999999e-6, "A", "1 µA"),
    (1e12, "Hz", "1000 GHz"),
    (100.0, "s", "100 s"),
    (5e-6, "s", "5 µs"),
    (0.0, "V", "0 V"),
])
def test_readable_values_for_messages(value, unit, text):
    assert units.readable(value, unit) == text
