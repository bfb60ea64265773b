import json
import math
import os

import pytest

from aalvane import request, sheets, sizing, tswitch

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
REQUESTS = os.path.join(ROOT, "requests")
CASES = os.path.join(ROOT, "tests", "cases", "sizing")


@pytest.fixture(scope="module")
def fit():
    return tswitch.read_fit(sizing.FIT)


@pytest.fixture(scope="module")
def beam(fit):
    return sizing.size(request.read_request(os.path.join(REQUESTS, "beam_loss.yaml")), fit)


@pytest.fixture(scope="module")
def area(fit):
    return sizing.size(request.read_request(os.path.join(REQUESTS, "area_monitor.yaml")), fit)


def prediction(result, figure):
    return next(p for p in result.predictions if p.figure == figure)


def test_capacitors_against_hand_calculation(beam, area):
    # 8.11 um square unit: 1.5 fF/um2 x 65.77 um2 + 40 aF/um x 32.44 um
    unit = 1.5e-15 * 8.11 ** 2 + 40e-18 * 4 * 8.11
    # approx takes 1e-12 as its absolute tolerance unless told, which would pass any picofarad
    assert beam.value("c_unit") == pytest.approx(unit, rel=1e-9, abs=0)
    assert beam.value("qref") == pytest.approx(10 * unit * 1.0, rel=1e-9, abs=0)
    assert area.value("qref") == pytest.approx(2 * unit * 1.0, rel=1e-9, abs=0)

    # Cf: gm1 = 300 uS serves Cf = CL/(gm1·budget·Vref/Ilin − 1) = 2 pF/0.5 = 4 pF, so 41 units, and 42 for an even count
    assert beam.value("cf") == pytest.approx(42 * unit, rel=1e-9, abs=0)
    assert [d["multiplier"] for d in beam.devices["integrator"]["devices"][:2]] == [42, 10]


def test_threshold_and_gm1_against_hand_calculation(beam, area):
    cf = 42 * (1.5e-15 * 8.11 ** 2 + 40e-18 * 4 * 8.11)
    assert beam.value("vth") == pytest.approx(1.2 + 0.9996e-12 / cf + 1e-6 * 50e-9 / cf + 0.025, rel=1e-4)
    assert area.value("vth") == pytest.approx(1.2 + 0.19992e-12 / cf + 1e-6 * 50e-9 / cf + 0.025, rel=1e-4)
    assert beam.value("gm1") == pytest.approx(1e-6 * (1 + 2e-12 / cf) / 0.005, rel=1e-6)


def test_supply_current_against_hand_calculation(beam):
    # tail 40 uA, two folded branches of 40 − 20 uA, three bias branches of 10 uA; IBIAS has its own source
    assert prediction(beam, "dc.idd_ua").value == pytest.approx(110e-6, rel=1e-9)


def test_offset_prediction_against_hand_calculation(beam):
    ota = {d["name"]: d for d in beam.devices["ota"]["devices"]}
    pair = ota["MP2"]["w"] * ota["MP2"]["l"]
    hand = math.sqrt(2 * 4.5e-9 ** 2 / pair)
    value = prediction(beam, "dc.offset_mv").value

    # the pair alone sets the floor; the sinks and the mirror add, but less than the pair twice over
    assert hand < value < 2 * hand


def test_gain_at_the_table_columns_and_between(beam):
    # at a column the ratio is the table's own; between them it lies between, and outside it holds
    device, length, _, _, vsb = sizing.ROLES["cascode_n"]
    width = next(d["w"] for d in beam.devices["ota"]["devices"] if d["name"] == "MN4")
    branch = sizing.SINK_UNITS * sizing.IBIAS - sizing.TAIL_UNITS * sizing.IBIAS / 2
    table = []
    for column in sizing.devicetable.DRAINS:
        gm_id = sizing.devicetable.gm_id_at(device, "tt", length, column, branch / width, vsb)
        table.append(sizing.devicetable.lookup(device, "tt", length, column, gm_id, vsb).gm_gds)
    low, high = sizing.devicetable.DRAINS
    assert sizing.gain_at("cascode_n", branch, width, low) == pytest.approx(table[0], rel=1e-12)
    assert sizing.gain_at("cascode_n", branch, width, high) == pytest.approx(table[1], rel=1e-12)
    middle = sizing.gain_at("cascode_n", branch, width, (low + high) / 2)
    assert middle == pytest.approx((table[0] + table[1]) / 2, rel=1e-12)
    assert sizing.gain_at("cascode_n", branch, width, high + 1) == pytest.approx(table[1], rel=1e-12)
    # the saturated cascode's ro grows with Vds
    assert table[1] > table[0]


def test_mirrors_keep_whole_ratios(beam):
    ota = {d["name"]: d for d in beam.devices["ota"]["devices"]}
    for big, unit, ratio in (("MN1", "MNB1", 4), ("MP0", "MPB1", 4), ("MNB2", "MNB1", 1)):
        assert ota[big]["fingers"] == ratio * ota[unit]["fingers"]
        assert ota[big]["w"] / ota[big]["fingers"] == pytest.approx(ota[unit]["w"] / ota[unit]["fingers"], rel=1e-12)


def test_widths_on_the_kit_grid(beam, area):
    for result in (beam, area):
        for cell in result.devices.values():
            for device in cell["devices"]:
                finger = device["w"] / device["fingers"] * 1e9
                assert abs(finger - round(finger / 10) * 10) < 1e-3, device["name"]


def test_events_fit_their_spacing(beam, area):
    assert beam.value("event") <= 0.8 / 2e6
    assert area.value("event") <= 0.8 / 10e6


def test_block_ports_and_instances(beam):
    block = beam.devices["integrator"]
    assert block["ports"] == ["VDD", "VSS", "IBIAS", "IN", "OUT", "CAL_OUT", "VCM", "VREFL", "VREFH",
                              "RST", "INJ_TIE", "INJ_DUMP", "INJ_CAL", "INJ_HIGH"]
    switches = {i["name"]: i["nets"] for i in block["instances"] if i["cell"] == "tswitch"}
    assert switches["reset"]["B"] == "IN" and switches["reset"]["EN"] == "RST"
    assert switches["dump"]["A"] == "TOP" and switches["dump"]["B"] == "IN"
    assert switches["cal"]["B"] == "CAL_OUT" and switches["cal"]["EN"] == "INJ_CAL"


def test_only_nmos_touch_the_summing_node(beam):
    from aalvane.devices import check, flatten
    data = check({"kit": "ihp-sg13g2", "cells": beam.devices})
    on_in = [d for d in flatten(data, "integrator") if d["kind"].startswith("sg13_hv")
             and "IN" in (d["terminals"]["d"], d["terminals"]["s"])]
    assert sorted(d["name"] for d in on_in) == ["Xdump_MSB", "Xreset_MSB"]
    assert {d["kind"] for d in on_in} == {"sg13_hv_nmos"}


@pytest.mark.parametrize("gain, supply, offset, figure", [
    (69.99, 150e-6, 1e-3, "ac.gain_db"),
    (80.0, 200.01e-6, 1e-3, "dc.idd_ua"),
    (80.0, 150e-6, 2.001e-3, "dc.offset_mv"),
])
def test_ota_just_past_a_row_is_refused(gain, supply, offset, figure):
    with pytest.raises(sizing.SizingError, match=figure.replace(".", r"\.")):
        sizing.check_ota(gain, supply, offset)


def test_ota_at_the_rows_is_taken():
    sizing.check_ota(70.0, 200e-6, 2e-3)


def synthetic_fit(short_leak, long_leak):
    """Two lengths with one Ron fit, log10(Ron/ohm) = 3.5 − log10(W/um), and their own leakage."""
    ron = {"c": [3.5, -1.0, 0.0]}
    return {"devices": {sizing.SWITCH_DEVICE: {
        "ron": {"by_length": {0.5e-6: ron, 1e-6: ron}},
        "leakage": {"inner": {27: {"by_length": {0.5e-6: {"c": [short_leak, -1.0, 0.0]},
                                                   1e-6: {"c": [long_leak, -1.0, 0.0]}}}}},
    }}}


@pytest.mark.parametrize("short_leak, long_leak, chosen", [(-15.0, -14.0, 0.5e-6), (-14.0, -15.0, 1e-6)])
def test_least_leaky_switch_in_both_orders(short_leak, long_leak, chosen):
    # Ron ≤ 1 kOhm needs W = 10**0.5 um, 3.17 um on the grid, and there the leakage is about 10**c0 A
    leak, width, length, ron = sizing.least_leaky(synthetic_fit(short_leak, long_leak), 1000.0)
    assert length == chosen
    assert width == pytest.approx(3.17e-6, rel=1e-9)
    assert ron == pytest.approx(10 ** 3.5 / 3.17, rel=1e-9)
    assert leak == pytest.approx(1e-15, rel=0.01, abs=0)


def test_switch_beyond_the_fitted_widths_is_none():
    assert sizing.least_leaky(synthetic_fit(-15.0, -14.0), 10.0) is None


def test_fill_refuses_an_unknown_field():
    assert sizing.fill("Cload in 0 @cload@\n", {"cload": "2e-12"}, "bench") == "Cload in 0 2e-12\n"
    with pytest.raises(sizing.SizingError, match="@vth2@"):
        sizing.fill("V1 a 0 @vth2@\n", {"vth": "1.48"}, "bench")


def test_outputs_written_whole(tmp_path):
    folder = tmp_path / "beam_loss"
    assert sizing.main([os.path.join(REQUESTS, "beam_loss.yaml"), str(folder)]) == 0
    data = json.loads((folder / "devices.json").read_text())
    assert list(data["cells"]) == ["ota", "tswitch", "integrator", "pad_protection"]
    assert data["variant"] == "beam_loss"
    figures = {p.figure for p in sheets.read_prediction(str(folder / "prediction.csv"))}
    assert {"ac.gain_db", "dc.idd_ua", "dc.offset_mv", "rate.qref_fc"} <= figures
    for bench in (folder / "benches").iterdir():
        assert not sizing.PLACEHOLDER.search(bench.read_text()), bench.name
    assert not [p for p in tmp_path.iterdir() if p.name.startswith(".sizing")]


@pytest.mark.parametrize("case, words", [
    ("ceiling_too_high.yaml", ["count_rate_ceiling"]),
    ("garbled.yaml", ["aalvane.sizing:"]),
])
def test_refused_request_writes_nothing(tmp_path, capsys, case, words):
    folder = tmp_path / "variant"
    assert sizing.main([os.path.join(CASES, case), str(folder)]) == 2
    error = capsys.readouterr().err
    assert len(error.strip().splitlines()) == 1
    for word in words:
        assert word in error
    assert not folder.exists()
    assert list(tmp_path.iterdir()) == []


# a long switch as a series stack

LOW = {"d": "BOTTOM", "g": "HIGH_B", "s": "VREFL", "b": "VSS"}


@pytest.mark.parametrize("length, count, each", [
    (0.5e-6, 1, 0.5e-6),
    (10e-6, 1, 10e-6),
    (10.01e-6, 2, 5.01e-6),
    (42.46e-6, 5, 8.5e-6),
])
def test_series_stack_splits_at_the_kits_longest_gate(length, count, each):
    stack = sizing.series_stack("MLOW", "sg13_hv_nmos", LOW, 2e-6, length, 1, "injector")
    assert len(stack) == count
    assert all(device["l"] == pytest.approx(each, abs=1e-12) for device in stack)
    assert sum(device["l"] for device in stack) >= length - 1e-12
    assert stack[0]["name"] == "MLOW" and stack[0]["terminals"]["d"] == "BOTTOM"
    assert stack[-1]["terminals"]["s"] == "VREFL"
    for first, second in zip(stack, stack[1:]):
        assert first["terminals"]["s"] == second["terminals"]["d"]
    assert {device["terminals"]["g"] for device in stack} == {"HIGH_B"}


def test_matched_groups_have_even_fingers_and_their_dummies(beam, area):
    for result in (beam, area):
        ota = result.devices["ota"]
        assert ota["matched"] == ["sink", "cascode_n", "load_mirror", "cascode_p", "input_pair"]
        for group in ota["matched"]:
            members = [d for d in ota["devices"] if d["group"] == group]
            assert len(members) == 2 and members[0]["fingers"] % 2 == 0, group
            dummy = next(d for d in ota["devices"] if d["group"] == f"{group}_dummy")
            assert dummy["multiplier"] == 4 and dummy["fingers"] == 1
            assert dummy["w"] == pytest.approx(members[0]["w"] / members[0]["fingers"], rel=1e-12, abs=0)
        integrator = result.devices["integrator"]
        assert integrator["matched"] == ["capacitors"]
        assert integrator["devices"][0]["multiplier"] % 2 == 0
    units = [next(d for d in r.devices["integrator"]["devices"] if d["name"] == "CD_capacitors") for r in (beam, area)]
    assert [dummy["multiplier"] for dummy in units] == [38, 46]
    assert units[0]["terminals"] == {"plus": "VSS", "minus": "VSS"}


def test_group_that_cannot_be_matched_is_refused_by_the_sizing():
    lone = {"name": "MA", "kind": "sg13_hv_nmos", "terminals": {"d": "A", "g": "B", "s": "VSS", "b": "VSS"},
            "w": 3e-6, "l": 1e-6, "fingers": 3, "multiplier": 1, "group": "pair"}
    with pytest.raises(sizing.SizingError, match="cell ota, group pair: a matched group needs two members, not MA"):
        sizing.dummies("ota", [lone], ["pair"])
    with pytest.raises(sizing.SizingError, match="group pair: 3 fingers can't be split evenly"):
        sizing.dummies("ota", [lone, dict(lone, name="MB")], ["pair"])


@pytest.mark.xfail(strict=True, reason="the ratioed bias mirrors (MNB1 to MN1 and MN2, MPB1 to MP0) are drawn whole, "
                   "not in common centroid; aalvane:miss:bias_mirror_centroid")
def test_every_current_mirror_of_the_ota_is_matched(beam):
    # a current mirror: a diode-connected device and the devices of its length on its gate; the
    # cascode gate diodes MNC and MPC are longer than their cascodes and only set a voltage
    ota = beam.devices["ota"]
    devices = [d for d in ota["devices"] if not d["group"].endswith("_dummy")]
    gates = {}
    for device in devices:
        gates.setdefault((device["terminals"]["g"], device["l"]), []).append(device)
    mirrors = [same for same in gates.values() if len(same) > 1 and any(d["terminals"]["g"] == d["terminals"]["d"] for d in same)]
    unmatched = [d["name"] for same in mirrors for d in same if d["group"] not in ota["matched"]]
    assert unmatched == []
