import json
import math
import shutil

import pytest

from aalvane.checks.centroid import judge
from klayout_run import draw_all, klayout

PITCH = 3.68


def device_list(groups, fingers=None):
    """One cell, pair, of nmos devices given as {name: group}, with the group input matched and one
    finger each unless told."""
    fingers = fingers or {}
    devices = [{"name": name, "kind": "sg13_hv_nmos", "terminals": {"d": "X", "g": "X", "s": "VSS", "b": "VSS"},
                "w": 1e-6 * fingers.get(name, 1), "l": 1e-6, "fingers": fingers.get(name, 1), "multiplier": 1,
                "group": group} for name, group in groups.items()]
    return {"kit": "ihp-sg13g2", "cells": {"pair": {"ports": ["VSS"], "devices": devices, "matched": ["input"]}}}


def side_by_side(*names):
    """Kit devices in a row at the pitch, a name of None leaving the instance without property 1."""
    places = [{"cell": "nmosHV", "at": [index * PITCH, 0]} | ({"device": name} if name else {})
              for index, name in enumerate(names)]
    return {"nmosHV": {"box": [0, 0, 2, 3]}, "pair": {"instances": places}}


# MB is drawn 0.2 um wider than MA, so each MB centre is 0.1 um right of its slot's.
# Slots at 3.68 um, rows 5 um apart, the block moved to (10, 20), dummies MD at both row ends.
# MA x: 10 + (1.0 + 12.04 + 4.68 + 8.36) / 4 = 16.52, MB x: 10 + (4.78 + 8.46 + 1.1 + 12.14) / 4 = 16.62
# y of both 20 + 4.0, so the offset is 0.1 um in x and 0 in y.
# Least distance: MB in slot 2 to MA in slot 3 of row 0, 3.68 - 0.1 = 3.58 um, so the limit is 0.358 um.
ABBA_OVER_BAAB = {
    "nmosHV": {"box": [0, 0, 2.0, 3.0]},
    "nmosHV$1": {"box": [0, 0, 2.2, 3.0]},
    "pair_MA": {"instances": [{"cell": "nmosHV", "at": [0, 0], "device": "MA"}]},
    "pair_MB": {"instances": [{"cell": "nmosHV$1", "at": [0, 0], "device": "MB"}]},
    "pair_MD": {"instances": [{"cell": "nmosHV", "at": [0, 0], "device": "MD"}]},
    "block": {"instances": [
        {"cell": "pair_MD", "at": [-PITCH, 0], "device": "MD"},
        {"cell": "pair_MA", "at": [0, 0], "device": "MA"},
        {"cell": "pair_MB", "at": [PITCH, 0], "device": "MB", "columns": 2, "step": PITCH},
        {"cell": "pair_MA", "at": [3 * PITCH, 0], "device": "MA"},
        {"cell": "pair_MD", "at": [4 * PITCH, 0], "device": "MD"},
        {"cell": "pair_MB", "at": [0, 5], "device": "MB"},
        {"cell": "pair_MA", "at": [PITCH, 5], "device": "MA", "columns": 2, "step": PITCH},
        {"cell": "pair_MB", "at": [3 * PITCH, 5], "device": "MB"},
    ]},
    "pair": {"instances": [{"cell": "block", "at": [10, 20]}]},
}

# the wrapper carries MB, the kit device inside it nothing
BARE_IN_WRAPPER = {
    "nmosHV": {"box": [0, 0, 2, 3]},
    "pair_MB": {"instances": [{"cell": "nmosHV", "at": [0, 0]}]},
    "pair": {"instances": [{"cell": "nmosHV", "at": [0, 0], "device": "MA"},
                           {"cell": "pair_MB", "at": [PITCH, 0], "device": "MB"}]},
}

ABBA_FINGERS = {"MA": 4, "MB": 4, "MD": 2}

LAYOUTS = {
    "abba_over_baab": ABBA_OVER_BAAB,
    "bare_in_wrapper": BARE_IN_WRAPPER,
    "pair": side_by_side("MA", "MB"),
    "bare": side_by_side("MA", None),
    "only_mc": side_by_side("MC"),
    "stray": side_by_side("MA", "MB", "MZ"),
}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Every layout above as a GDS file, written in one klayout run."""
    return draw_all(tmp_path_factory.mktemp("drawn"), "tests/centroid_fixture.py", LAYOUTS)


def run_check(tmp_path, drawn, groups, layout, fingers=None):
    """The check on pair.gds, a copy of one drawn layout, or bytes as given, or nothing for None."""
    (tmp_path / "devices.json").write_text(json.dumps(device_list(groups, fingers)))
    folder = tmp_path / "gds"
    folder.mkdir()
    if isinstance(layout, bytes):
        (folder / "pair.gds").write_bytes(layout)
    elif layout is not None:
        shutil.copy(drawn / f"{layout}.gds", folder / "pair.gds")
    return klayout(tmp_path, "aalvane/checks/centroid.py", "-rd", f"devices={tmp_path / 'devices.json'}",
                   "-rd", f"gds={folder}")


# arithmetic

@pytest.mark.parametrize("shift, passed", [(0.3675, True), (0.368, True), (0.3685, False)])
@pytest.mark.parametrize("axis", [0, 1])
def test_a_tenth_of_the_pitch_passes_and_half_a_nanometre_more_fails(shift, passed, axis):
    # MA at 0 and 3 pitches, MB at 1 and 2 pitches moved across by the shift, so the pitch stays 3.68 um
    def point(along, across):
        return (across, along) if axis == 0 else (along, across)

    placed = {"MA": [point(0, 0), point(3 * PITCH, 0)], "MB": [point(PITCH, shift), point(2 * PITCH, shift)]}
    verdict = judge("pair", "input", placed)
    assert verdict.pitch == pytest.approx(PITCH)
    assert verdict.offset[axis] == pytest.approx(shift)
    assert verdict.offset[1 - axis] == pytest.approx(0, abs=1e-12)
    assert verdict.passed is passed


@pytest.mark.parametrize("order", [["MA", "MB", "MC"], ["MC", "MB", "MA"]])
def test_the_worst_pair_is_found_whatever_the_order(order):
    # MB is 0.3 um right of MA and MC 0.2 um left, each under the 0.371 um limit, but 0.5 um apart
    units = {
        "MA": [(-PITCH, 0), (PITCH, 0)],
        "MB": [(0.3, PITCH), (0.3, -PITCH)],
        "MC": [(-0.2, 2 * PITCH), (-0.2, -2 * PITCH)],
    }
    verdict = judge("pair", "mirror", {member: units[member] for member in order})
    assert set(verdict.pair) == {"MB", "MC"}
    assert verdict.offset[0] == pytest.approx(0.5)
    assert verdict.pitch == pytest.approx(math.hypot(0.5, PITCH))
    assert not verdict.passed
    assert verdict.line.startswith("FAIL pair mirror: offset x 0.500 um, y 0.000 um between")
    assert verdict.line.endswith("pitch 3.714 um, limit 0.371 um")


# GDS

def test_abba_over_baab_matches_a_hand_calculation(tmp_path, drawn):
    run = run_check(tmp_path, drawn, {"MA": "input", "MB": "input", "MD": "input_dummy"}, "abba_over_baab", ABBA_FINGERS)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines() == [
        "pass pair input: offset x 0.100 um, y 0.000 um between MA and MB, pitch 3.580 um, limit 0.358 um",
        "CENTROID PASS: 1 group",
    ]


@pytest.mark.parametrize("name, count", [("MA", 3), ("MA", 5), ("MD", 4)])
def test_a_unit_count_other_than_the_device_lists_fails(tmp_path, drawn, name, count):
    run = run_check(tmp_path, drawn, {"MA": "input", "MB": "input", "MD": "input_dummy"}, "abba_over_baab",
                    dict(ABBA_FINGERS, **{name: count}))
    assert run.returncode == 1
    found = ABBA_FINGERS[name]
    assert f"FAIL cell pair, group input, device {name}: {found} units in pair.gds, the device list has {count}" in run.stdout


def test_a_group_off_centre_fails(tmp_path, drawn):
    run = run_check(tmp_path, drawn, {"MA": "input", "MB": "input"}, "pair")
    assert run.returncode == 1
    assert "FAIL pair input: offset x 3.680 um, y 0.000 um between MA and MB, pitch 3.680 um, limit 0.368 um" in run.stdout


@pytest.mark.parametrize("groups, layout, words", [
    ({"MA": "input", "MB": "input"}, "bare",
     ["group input, device MB: no unit in pair.gds", "nmosHV at (4.680, 1.500) um carries no device name"]),
    ({"MA": "input", "MB": "input"}, "bare_in_wrapper", ["nmosHV at (4.680, 1.500) um carries no device name"]),
    ({"MA": "input", "MB": "other"}, "pair", ["group input", "MA is its only member"]),
    ({"MA": "input", "MB": "input", "MC": "bias"}, "only_mc", ["group input", "no member is in pair.gds"]),
    ({"MA": "input", "MB": "input"}, "stray", ["named MZ, which is not a device"]),
    ({"MA": "input", "MB": "input"}, b"not a GDS file\n", ["pair.gds can't be read"]),
    ({"MA": "input", "MB": "input"}, None, ["pair.gds is missing"]),
], ids=["member without the property", "kit device without the property", "one member",
        "group not in the GDS", "name of no device", "unreadable GDS", "missing GDS"])
def test_a_check_that_cannot_be_made_fails(tmp_path, drawn, groups, layout, words):
    run = run_check(tmp_path, drawn, groups, layout)
    assert run.returncode == 1, run.stdout + run.stderr
    assert "CENTROID FAIL" in run.stdout
    failures = [line for line in run.stdout.splitlines() if line.startswith("FAIL cell pair")]
    for word in words:
        assert any(word in line for line in failures), (word, run.stdout)


def test_a_garbled_device_list_fails(tmp_path):
    (tmp_path / "devices.json").write_text("{\n")
    run = klayout(tmp_path, "aalvane/checks/centroid.py", "-rd", f"devices={tmp_path / 'devices.json'}",
                  "-rd", f"gds={tmp_path}")
    assert run.returncode == 1
    assert "devices.json: garbled" in run.stdout


def test_usage_without_a_gds_folder(tmp_path):
    run = klayout(tmp_path, "aalvane/checks/centroid.py", "-rd", f"devices={tmp_path / 'devices.json'}")
    assert run.returncode == 2
    assert "-rd gds=" in run.stderr


def test_generated_matched_case_against_the_placers_pitch(tmp_path):
    # The sinks of tests/cases/layout/matched.yaml are 2 um long fingers: a 2.68 um active with
    # 0.3 um bar overhangs makes a 3.28 um bar, and with 1 um of device space the unit pitch is
    # 4.28 um rounded up to five strap column pairs of 0.92 um, 4.60 um.
    run = klayout(tmp_path, "aalvane/layout/generate.py", "-rd", "devices=tests/cases/layout/matched.yaml",
                  "-rd", f"out={tmp_path / 'gds'}")
    assert run.returncode == 0, run.stderr
    run = klayout(tmp_path, "aalvane/checks/centroid.py", "-rd", "devices=tests/cases/layout/matched.yaml",
                  "-rd", f"gds={tmp_path / 'gds'}")
    assert run.returncode == 0, run.stdout + run.stderr
    assert ("pass integrator Xota_sink: offset x 0.000 um, y 0.000 um between Xota_MN1 and Xota_MN2, "
            "pitch 4.600 um, limit 0.460 um") in run.stdout.splitlines()
    assert run.stdout.splitlines()[-1] == "CENTROID PASS: 7 groups"
