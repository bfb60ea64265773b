import csv
import math
import os

import pytest

from aalvane import junction, protection, sizing, spice
from aalvane.request import read_request
from forward_fixture import write_forward
from klayout_run import ROOT

REQUESTS = {name: os.path.join(ROOT, "requests", f"{name}.yaml") for name in ("beam_loss", "area_monitor")}
FIRST, LAST = next(iter(junction.CORNERS)), list(junction.CORNERS)[-1]

# each folded branch of the ota in units of its IBIAS: the sinks less half the tail
BRANCH = sizing.SINK_UNITS - sizing.TAIL_UNITS / 2


def every(value, worst=None, deep=None):
    """One value at every corner, or deep at the worst corner."""
    return {corner: deep if corner == worst else value for corner in junction.CORNERS}


def passing():
    """A table on which every rule finds a size."""
    return {
        "guard_pmos": {4: every(2.5), 8: every(2.2)},
        "dpantenna": {10: every(1.5), 20: every(1.2)},
        "nmos_clamp": {1: every(-4.0), 3: every(-2.0)},
    }


@pytest.fixture(scope="module")
def beam_loss():
    return sizing.size(read_request(REQUESTS["beam_loss"]))


# guard clamp

@pytest.mark.parametrize("worst", [FIRST, LAST])
def test_guard_at_the_limit_is_taken(tmp_path, worst):
    values = {"guard_pmos": {4: every(2.5), 8: every(2.2, worst, protection.GUARD_LIMIT), 16: every(2.1)}}
    assert protection.guard_fingers(write_forward(tmp_path / "forward.csv", values)) == 8


@pytest.mark.parametrize("worst", [FIRST, LAST])
def test_guard_past_the_limit_at_one_corner_takes_the_next_size(tmp_path, worst):
    values = {"guard_pmos": {4: every(2.5), 8: every(2.2, worst, 2.301), 16: every(2.1)}}
    assert protection.guard_fingers(write_forward(tmp_path / "forward.csv", values)) == 16


# diode

def diode_table(tmp_path, worst, guard, diode):
    values = {
        "guard_pmos": {8: every(2.1, worst, guard)},
        "dpantenna": {10: every(1.5), 20: every(1.3, worst, diode), 30: every(1.0)},
    }
    return write_forward(tmp_path / "forward.csv", values)


@pytest.mark.parametrize("worst", [FIRST, LAST])
@pytest.mark.parametrize("guard, diode", [
    (2.3, 1.23),
    (2.2, 1.33),
])
def test_diode_at_the_bound_is_taken(tmp_path, worst, guard, diode):
    assert protection.diode_side(diode_table(tmp_path, worst, guard, diode), 8) == 20


@pytest.mark.parametrize("worst", [FIRST, LAST])
def test_diode_past_the_bound_at_one_corner_takes_the_next_size(tmp_path, worst):
    assert protection.diode_side(diode_table(tmp_path, worst, 2.3, 1.231), 8) == 30


# negative clamp

def clamp_table(tmp_path, worst, deep):
    values = {"nmos_clamp": {1: every(-4.0), 2: every(-2.0, worst, deep), 4: every(-1.7)}}
    return write_forward(tmp_path / "forward.csv", values)


@pytest.mark.parametrize("worst", [FIRST, LAST])
def test_clamp_at_the_bound_is_taken(tmp_path, worst):
    assert protection.clamp_width(clamp_table(tmp_path, worst, -2.33)) == 2


@pytest.mark.parametrize("worst", [FIRST, LAST])
def test_clamp_past_the_bound_at_one_corner_takes_the_next_size(tmp_path, worst):
    assert protection.clamp_width(clamp_table(tmp_path, worst, -2.331)) == 4


# refusals of size()

@pytest.mark.parametrize("device, values", [
    ("guard_pmos", {4: every(2.5), 8: every(2.2, LAST, 2.4)}),
    ("dpantenna", {10: every(1.5), 20: every(1.2, FIRST, 1.5)}),
    ("nmos_clamp", {1: every(-4.0), 3: every(-2.0, LAST, -2.5)}),
])
def test_no_passing_size_names_the_device(tmp_path, device, values):
    devices = {**passing(), device: values}
    path = write_forward(tmp_path / "forward.csv", devices)
    with pytest.raises(protection.ProtectionError, match=device):
        protection.size(sizing.Sizing(read_request(REQUESTS["beam_loss"])), BRANCH, table=path)


def test_passing_table_is_sized(tmp_path):
    path = write_forward(tmp_path / "forward.csv", passing())
    sized = sizing.Sizing(read_request(REQUESTS["beam_loss"]))
    protection.size(sized, BRANCH, table=path)
    assert sized.value("guard_clamp_fingers") == 8
    assert sized.value("diode_side") == pytest.approx(20e-6, rel=1e-12)
    assert sized.value("clamp_w") == pytest.approx(3e-6, rel=1e-12)


def test_missing_or_garbled_table_fails(tmp_path):
    request = read_request(REQUESTS["beam_loss"])
    with pytest.raises(protection.ProtectionError, match="can't be read"):
        protection.size(sizing.Sizing(request), BRANCH, table=str(tmp_path / "absent.csv"))

    lines = open(junction.FORWARD_TABLE).read().splitlines()
    lines[3] = lines[3].rsplit(",", 1)[0] + ",2.8x"
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(protection.ProtectionError, match="line 4"):
        protection.size(sizing.Sizing(request), BRANCH, table=str(garbled))


# series resistor

@pytest.mark.parametrize("current, excursion", [(protection.CLAMP_CURRENT, protection.EXCURSION), (3e-3, 2.0)])
def test_rppd_length_is_the_least_on_the_grid(current, excursion):
    width, length = protection.size_rppd(current, excursion)
    target = excursion / current
    least = protection.RPPD_SHEET["bcs"]
    assert protection.rppd_resistance(width, length, least) >= target
    assert protection.rppd_resistance(width, length - protection.GRID, least) < target


def test_rppd_below_its_heads_is_refused():
    heads = 2 * protection.RPPD_HEAD / protection.RPPD_LEAST_WIDTH
    with pytest.raises(protection.ProtectionError, match="heads"):
        protection.size_rppd(1e-3, 0.9 * heads * 1e-3)


# follower bias

@pytest.mark.parametrize("name", sorted(REQUESTS))
def test_each_folded_branch_carries_twice_the_greatest_current(name):
    request = read_request(REQUESTS[name])
    sized = sizing.size(request)
    branch = BRANCH * sized.value("ibias_guard")
    assert branch == pytest.approx(2 * request.greatest_current, rel=1e-12)


# leakage

def hand_leak(width):
    """tt at 27 C from tables/hv_junction.csv, straight between neighbours in log-log, in fA."""
    with open(junction.LEAK_TABLE) as handle:
        rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))][1:]
    points = sorted((float(w), float(leak)) for process, temp, w, leak in rows if process == "tt" and float(temp) == 27)
    for (w1, leak1), (w2, leak2) in zip(points, points[1:]):
        if w1 <= width <= w2:
            return leak1 * (leak2 / leak1) ** (math.log(width / w1) / math.log(w2 / w1))
    raise ValueError(f"{width} um is not tabulated")


def test_leakage_by_hand():
    clamp = protection.clamp_width(junction.FORWARD_TABLE)
    hand = (2 * hand_leak(clamp) + hand_leak(0.3)) * 1e-15
    assert protection.leakage(junction.LEAK_TABLE, clamp) == pytest.approx(hand, rel=1e-9)


# committed sizing

def test_committed_cell(beam_loss):
    cell = beam_loss.devices["pad_protection"]
    assert cell["ports"] == ["PAD", "PROT", "GUARD", "PARK", "VCM", "VSS"]
    devices = {device["name"]: device for device in cell["devices"]}
    assert sorted(devices) == ["DPOS", "MGUARD", "MNEG", "MPARK", "RPAD"]
    assert devices["MNEG"]["terminals"] == {"d": "PROT", "g": "VSS", "s": "PROT", "b": "VSS"}
    assert devices["MGUARD"]["terminals"]["b"] == "GUARD"


def test_committed_predictions(beam_loss):
    figures = {prediction.figure for prediction in beam_loss.predictions}
    for name in ("prot_high_v", "guard_high_v", "prot_low_v", "max_device_v", "max_device_parked_v", "guard_error_mv", "prot_leak_fa"):
        assert f"clamp.{name}" in figures


# the resistor law against the kit's rppd

def test_rppd_resistance_against_a_fresh_run(tmp_path):
    width, length = protection.size_rppd()
    models = spice.kit_models()
    deck = spice.Deck(
        name="rppd", title="rppd at res_typ",
        circuit=f".lib {models}/models/cornerRES.lib res_typ\nV1 a 0 1\nXr a 0 0 rppd w={width:g} l={length:g} b=0",
        control="op\nlet resistance = 1/abs(i(v1))\nprint resistance", expect=("resistance",))
    measured = spice.run([deck], str(tmp_path), jobs=1)["rppd"].values["resistance"]
    assert protection.rppd_resistance(width, length, protection.RPPD_SHEET["typ"]) == pytest.approx(measured, rel=0.01)
