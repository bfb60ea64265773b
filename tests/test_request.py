import dataclasses
import os
import re
import subprocess
import sys

import pytest

from aalvane import request

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "requests")
BEAM_LOSS = os.path.join(ROOT, "requests", "beam_loss.yaml")
AREA_MONITOR = os.path.join(ROOT, "requests", "area_monitor.yaml")


def case(name):
    return os.path.join(CASES, name)


def edited(tmp_path, source, **changes):
    text = open(source).read()
    for field, value in changes.items():
        text, count = re.subn(rf"^{field}: .*$", f"{field}: {value}", text, flags=re.MULTILINE)
        assert count == 1, field
    path = tmp_path / "edited.yaml"
    path.write_text(text)
    return path


def refusal(path):
    with pytest.raises(request.RequestError) as caught:
        request.read_request(path)
    message = str(caught.value)
    assert "\n" not in message
    return message


# committed requests

def test_beam_loss_in_si_units():
    got = request.read_request(BEAM_LOSS)
    assert got.name == "beam_loss"
    expected = dict(least_current=1e-12, greatest_current=1e-6, count_window=1.0, supply=3.3,
                    count_rate_ceiling=2e6, input_load=1e-9)
    for field, value in expected.items():
        assert getattr(got, field) == pytest.approx(value, rel=1e-12, abs=0), field


def test_area_monitor_in_si_units():
    got = request.read_request(AREA_MONITOR)
    assert got.name == "area_monitor"
    expected = dict(least_current=2e-15, greatest_current=100e-9, count_window=100.0, supply=3.3,
                    count_rate_ceiling=10e6, input_load=100e-12)
    for field, value in expected.items():
        assert getattr(got, field) == pytest.approx(value, rel=1e-12, abs=0), field


def test_request_is_frozen():
    got = request.read_request(BEAM_LOSS)
    with pytest.raises(dataclasses.FrozenInstanceError):
        got.least_current = 2e-12


def test_summary_against_hand_figures():
    # Qref = Ileast·T: 2 fA · 100 s = 200 fC and 1 pA · 1 s = 1 pC
    assert request.summary(request.read_request(AREA_MONITOR)) == (
        "area_monitor: 2 fA to 100 nA, count window 100 s, supply 3.3 V, count-rate ceiling 10 MHz, "
        "input load 100 pF, Qref 200 fC")
    assert request.summary(request.read_request(BEAM_LOSS)).endswith("input load 1 nF, Qref 1 pC")


# refusals

@pytest.mark.parametrize("name, words", [
    ("garbled.yaml", ["garbled YAML", "line 6"]),
    ("duplicate_field.yaml", ["garbled YAML", "least_current", "twice", "line 8"]),
    ("list.yaml", ["mapping", "list"]),
    ("empty.yaml", ["mapping", "empty"]),
    ("missing_field.yaml", ["count_window", "missing"]),
    ("unknown_field.yaml", ["unknown field", "least_curent = 1p"]),
    ("bad_name.yaml", ["name = beam-loss", "identifier"]),
    ("numeric_name.yaml", ["name = 7", "identifier"]),
    ("garbled_number.yaml", ["least_current = 1pp", "not a number"]),
    ("boolean_window.yaml", ["count_window = True", "not a number"]),
    ("infinite_load.yaml", ["input_load = inf", "not a finite number"]),
    ("infinite_window.yaml", ["count_window = 1e999", "not a finite number"]),
    ("long_window.yaml", ["count_window = 2e4", "20000 s", "outside"]),
    ("supply_5v.yaml", ["supply = 5", "3.3 V", "1 mV"]),
    ("reversed_range.yaml", ["greatest_current = 100p", "below", "least_current = 1n"]),
    ("no_qref.yaml", ["least_current = 1f", "count_window = 1", "count_rate_ceiling = 2e6", "no Qref"]),
    ("beyond_counter.yaml", ["greatest_current = 3u", "2 µA", "1 pC"]),
])
def test_bad_request_is_refused_with_its_fault(name, words):
    message = refusal(case(name))
    assert message.startswith(case(name) + ": ")
    for word in words:
        assert word in message


def test_unreadable_request_is_refused(tmp_path):
    assert "can't be read" in refusal(case("absent.yaml"))
    assert "can't be read" in refusal(tmp_path)
    path = tmp_path / "latin1.yaml"
    path.write_bytes(open(BEAM_LOSS, "rb").read().replace(b"beam_loss", b"beam_l\xf6ss"))
    assert "not UTF-8" in refusal(path)


def test_name_may_carry_digits_and_underscores(tmp_path):
    assert request.read_request(edited(tmp_path, BEAM_LOSS, name="beam_loss_2")).name == "beam_loss_2"


# each range limit, at it and just past it

EDGES = [
    ("least low", AREA_MONITOR, dict(least_current="0.1f", count_window="1e4"), True),
    ("least low", AREA_MONITOR, dict(least_current="0.099f", count_window="1e4"), "least_current = 0.099f"),
    ("least high", BEAM_LOSS, dict(least_current="1u", greatest_current="1u"), True),
    ("least high", BEAM_LOSS, dict(least_current="1.01u", greatest_current="2u"), "least_current = 1.01u"),
    ("greatest low", AREA_MONITOR, dict(greatest_current="0.1f", least_current="0.1f", count_window="1e4"), True),
    ("greatest low", AREA_MONITOR, dict(greatest_current="0.099f", least_current="0.1f", count_window="1e4"),
     "greatest_current = 0.099f"),
    ("greatest high", BEAM_LOSS, dict(greatest_current="10u", count_rate_ceiling="2e7"), True),
    ("greatest high", BEAM_LOSS, dict(greatest_current="10.1u", count_rate_ceiling="2e7"), "greatest_current = 10.1u"),
    ("window low", BEAM_LOSS, dict(count_window="1m", least_current="1n"), True),
    ("window low", BEAM_LOSS, dict(count_window="0.99m", least_current="1n"), "count_window = 0.99m"),
    ("window high", BEAM_LOSS, dict(count_window="1e4"), True),
    ("window high", BEAM_LOSS, dict(count_window="1.01e4"), "count_window = 1.01e4"),
    ("ceiling low", BEAM_LOSS, dict(count_rate_ceiling="100k", least_current="100p"), True),
    ("ceiling low", BEAM_LOSS, dict(count_rate_ceiling="99k", least_current="100p"), "count_rate_ceiling = 99k"),
    ("ceiling high", BEAM_LOSS, dict(count_rate_ceiling="20meg"), True),
    ("ceiling high", BEAM_LOSS, dict(count_rate_ceiling="20.1meg"), "count_rate_ceiling = 20.1meg"),
    ("load low", BEAM_LOSS, dict(input_load="0"), True),
    ("load low", BEAM_LOSS, dict(input_load="-1p"), "input_load = -1p"),
    ("load high", BEAM_LOSS, dict(input_load="10n"), True),
    ("load high", BEAM_LOSS, dict(input_load="10.1n"), "input_load = 10.1n"),
]


@pytest.mark.parametrize("label, source, changes, outcome", EDGES)
def test_range_limits_at_and_past_the_edge(tmp_path, label, source, changes, outcome):
    path = edited(tmp_path, source, **changes)
    if outcome is True:
        got = request.read_request(path)
        field = next(iter(changes))
        low, high, _ = request.RANGES[field]
        assert getattr(got, field) in (pytest.approx(low, rel=1e-12), pytest.approx(high, rel=1e-12)), label
    else:
        message = refusal(path)
        assert outcome in message
        assert "outside" in message


def test_every_range_has_both_edges_tested():
    for field, (low, high, reason) in request.RANGES.items():
        assert low < high and reason
        tested = [outcome is True for _, _, changes, outcome in EDGES if next(iter(changes)) == field]
        assert sorted(tested) == [False, False, True, True], field


def test_committed_requests_are_well_inside_the_ranges():
    for path in (AREA_MONITOR, BEAM_LOSS):
        got = request.read_request(path)
        for field, (low, high, _) in request.RANGES.items():
            value = getattr(got, field)
            assert low < value < high, (path, field)


@pytest.mark.parametrize("supply, accepted", [
    ("3.301", True), ("3.299", True), ("3.3011", False), ("3.2989", False), ("3v3", False),
])
def test_supply_within_a_millivolt(tmp_path, supply, accepted):
    path = edited(tmp_path, BEAM_LOSS, supply=supply)
    if accepted:
        assert request.read_request(path).supply == pytest.approx(float(supply), rel=1e-12)
    else:
        assert f"supply = {supply}" in refusal(path)


# range order and Qref

def test_greatest_equal_to_least_is_taken(tmp_path):
    got = request.read_request(edited(tmp_path, BEAM_LOSS, greatest_current="1p"))
    assert got.greatest_current == got.least_current == pytest.approx(1e-12, rel=1e-12, abs=0)


def test_qref_just_feasible_is_taken(tmp_path):
    # 1 µA / 2 MHz = 0.5 pC, and 0.5 pA over 1 s gives exactly that
    got = request.read_request(case("qref_edge.yaml"))
    assert got.least_current == pytest.approx(0.5e-12, rel=1e-12, abs=0)
    message = refusal(edited(tmp_path, case("qref_edge.yaml"), least_current="0.4999p"))
    for word in ("least_current = 0.4999p", "count_window = 1", "count_rate_ceiling = 2e6", "no Qref"):
        assert word in message


@pytest.mark.parametrize("greatest, accepted", [("2u", True), ("2.01u", False)])
def test_greatest_current_at_and_past_the_counter(tmp_path, greatest, accepted):
    # Qref = 1 pA · 1 s = 1 pC, so 2 MHz reaches 2 µA
    path = edited(tmp_path, BEAM_LOSS, greatest_current=greatest)
    if accepted:
        assert request.read_request(path).greatest_current == pytest.approx(2e-6, rel=1e-12)
    else:
        message = refusal(path)
        assert f"greatest_current = {greatest}" in message
        assert "2 µA" in message


# command line

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "aalvane.request", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("name", ["no_qref.yaml", "absent.yaml", "garbled.yaml"])
def test_command_refuses_with_one_line(name):
    result = run(case(name))
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"aalvane.request: {case(name)}: ")


def test_command_prints_one_summary_line():
    result = run(BEAM_LOSS)
    assert result.returncode == 0
    assert result.stderr == ""
    assert result.stdout.splitlines() == [
        "beam_loss: 1 pA to 1 µA, count window 1 s, supply 3.3 V, count-rate ceiling 2 MHz, "
        "input load 1 nF, Qref 1 pC"]
