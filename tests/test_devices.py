import json
import os

import pytest
import yaml

from aalvane import devices

CASES = os.path.join(os.path.dirname(__file__), "cases", "devices")


def case(name):
    return os.path.join(CASES, name)


def test_good_list_in_si_units():
    data = devices.read_source(case("good.yaml"))
    mout = data["cells"]["mirror"]["devices"][1]
    assert mout["name"] == "MOUT"
    assert mout["w"] == pytest.approx(5e-6, rel=1e-12)
    assert mout["l"] == pytest.approx(1e-6, rel=1e-12)
    assert mout["multiplier"] == 3
    assert list(mout["terminals"]) == ["d", "g", "s", "b"]


@pytest.mark.parametrize("name, words", [
    ("missing_field.yaml", ["MOUT", "'l'", "missing"]),
    ("unknown_kind.yaml", ["MOUT", "'kind'", "sg13_lv_nmos"]),
    ("negative_width.yaml", ["MOUT", "'w'", "positive"]),
    ("wrong_kit.yaml", ["'kit'", "nokit"]),
    ("short_length.yaml", ["MOUT", "'l'", "range"]),
    ("missing_terminal.yaml", ["MREF", "'terminals'"]),
    ("garbled_number.yaml", ["MREF", "'w'", "10uu"]),
    ("zero_fingers.yaml", ["MREF", "'fingers'"]),
    ("garbled.json", ["garbled"]),
    ("absent.yaml", ["can't be read"]),
])
def test_bad_list_is_refused_with_its_fault(name, words):
    with pytest.raises(devices.DeviceListError) as caught:
        devices.read_source(case(name))
    for word in words:
        assert word in str(caught.value)


def test_length_at_the_limit_is_taken(tmp_path):
    text = open(case("short_length.yaml")).read().replace("0.449u", "0.45u")
    path = tmp_path / "edge.yaml"
    path.write_text(text)
    assert devices.read_source(str(path))["cells"]["mirror"]["devices"][1]["l"] == pytest.approx(0.45e-6)


def test_refused_list_writes_nothing(tmp_path):
    out = tmp_path / "devices.json"
    assert devices.main([case("negative_width.yaml"), str(out), "--variant", "beam_loss"]) == 1
    assert not out.exists()


def test_written_list_carries_variant(tmp_path):
    out = tmp_path / "beam_loss" / "devices.json"
    assert devices.main([case("good.yaml"), str(out), "--variant", "beam_loss"]) == 0
    data = json.loads(out.read_text())
    assert data["variant"] == "beam_loss"
    assert data["kit"] == "ihp-sg13g2"
    assert set(data["cells"]) == {"mirror", "load"}


def test_net_with_one_terminal_is_refused():
    data = {"kit": "ihp-sg13g2", "cells": {"cell": {"ports": ["A", "VSS"], "devices": [
        {"name": "M1", "kind": "sg13_hv_nmos", "terminals": {"d": "A", "g": "DANGLING", "s": "VSS", "b": "VSS"},
         "w": 1e-6, "l": 1e-6, "fingers": 1, "multiplier": 1, "group": "g"}]}}}
    with pytest.raises(devices.DeviceListError, match="M1.*DANGLING"):
        devices.check(data)


@pytest.mark.parametrize("old, new, accepted", [
    ("w: 10u, l: 2u, fingers: 2", "w: 0.6u, l: 2u, fingers: 2", True),
    ("w: 10u, l: 2u, fingers: 2", "w: 0.58u, l: 2u, fingers: 2", False),
    ("w: 10u, l: 2u, fingers: 2", "w: 10u, l: 10u, fingers: 2", True),
    ("w: 10u, l: 2u, fingers: 2", "w: 10u, l: 10.01u, fingers: 2", False),
    ("w: 3e-6, l: 0.4e-6", "w: 3e-6, l: 0.399e-6", False),
])
def test_kit_ranges_at_and_past_the_edge(tmp_path, old, new, accepted):
    text = open(case("good.yaml")).read()
    assert old in text
    path = tmp_path / "edge.yaml"
    path.write_text(text.replace(old, new))
    if accepted:
        devices.read_source(str(path))
    else:
        with pytest.raises(devices.DeviceListError):
            devices.read_source(str(path))


@pytest.mark.parametrize("kind, terminals, size, accepted", [
    ("rppd", {"plus": "A", "minus": "VSS", "bulk": "VSS"}, 0.5e-6, True),
    ("rppd", {"plus": "A", "minus": "VSS", "bulk": "VSS"}, 0.49e-6, False),
    ("cap_cmim", {"plus": "A", "minus": "VSS"}, 1.14e-6, True),
    ("cap_cmim", {"plus": "A", "minus": "VSS"}, 1.13e-6, False),
])
def test_passive_sizes_at_and_past_the_edge(kind, terminals, size, accepted):
    device = {"name": "R1", "kind": kind, "terminals": terminals, "w": size, "l": 2e-6,
              "fingers": 1, "multiplier": 1, "group": "g"}
    data = {"kit": "ihp-sg13g2", "cells": {"cell": {"ports": ["A", "VSS"], "devices": [device]}}}
    if accepted:
        devices.check(data)
    else:
        with pytest.raises(devices.DeviceListError, match="R1.*'w'"):
            devices.check(data)


def test_instances_flatten_with_extracted_names():
    data = devices.read_source(case("hierarchy.yaml"))
    flat = {d["name"]: d["terminals"] for d in devices.flatten(data, "buffer")}
    assert sorted(flat) == ["CY", "Xfirst_MN", "Xfirst_MP", "Xsecond_MN", "Xsecond_MP"]

    # ports take the outer net, inner nets keep the instance's prefix
    assert flat["Xfirst_MP"] == {"d": "MIDDLE", "g": "A", "s": "VDD", "b": "VDD"}
    assert flat["Xsecond_MN"]["g"] == "MIDDLE"


@pytest.mark.parametrize("name, words", [
    ("instance_undefined.yaml", ["buffer", "instance first", "'cell'", "inverter"]),
    ("instance_ports.yaml", ["instance second", "'nets'", "VSS"]),
])
def test_bad_instance_is_refused(name, words):
    with pytest.raises(devices.DeviceListError) as caught:
        devices.read_source(case(name))
    for word in words:
        assert word in str(caught.value)


def hierarchy_with_quiet(inverter, buffer):
    data = yaml.safe_load(open(case("hierarchy.yaml")))
    data["cells"]["inverter"]["quiet"] = inverter
    data["cells"]["buffer"]["quiet"] = buffer
    return devices.check(data)


def test_quiet_nets_flatten_with_extracted_names_each_once():
    # the inverter's Y is MIDDLE in the first instance and Y, already named by the buffer, in the second
    data = hierarchy_with_quiet(["Y"], ["Y"])
    assert devices.quiet_nets(data, "buffer") == ["Y", "MIDDLE"]
    assert devices.quiet_nets(data, "inverter") == ["Y"]


@pytest.mark.parametrize("quiet, words", [
    (["Y", "Y"], ["cell buffer", "'quiet'", "Y twice"]),
    (["NONE"], ["cell buffer", "'quiet'", "NONE", "no device"]),
    ("Y", ["cell buffer", "'quiet'", "list of net names"]),
])
def test_a_bad_quiet_list_is_refused(quiet, words):
    with pytest.raises(devices.DeviceListError) as caught:
        hierarchy_with_quiet(["Y"], quiet)
    for word in words:
        assert word in str(caught.value)
