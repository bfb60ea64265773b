import json
import os

import pytest
import yaml

from aalvane.devices import flatten, read_source
from klayout_run import ROOT, klayout

CASES = os.path.join(ROOT, "tests", "cases", "layout")

# Metal1 to Metal4, where the router draws and the labels sit
ROUTED = (8, 10, 30, 50)


def generate(tmp_path, case):
    return klayout(tmp_path, "aalvane/layout/generate.py", "-rd", f"devices={os.path.join(CASES, case)}",
                   "-rd", f"out={tmp_path / 'gds'}")


def probe(tmp_path, cell):
    run = klayout(tmp_path, "tests/layout_probe.py", "-rd", f"gds={tmp_path / 'gds' / f'{cell}.gds'}",
                  "-rd", f"out={tmp_path / f'{cell}.json'}")
    assert run.returncode == 0, run.stderr
    return json.loads((tmp_path / f"{cell}.json").read_text())


def test_pair_is_drawn_with_names_and_pins(tmp_path):
    run = generate(tmp_path, "pair.yaml")
    assert run.returncode == 0, run.stderr
    assert "pair:" in run.stdout

    found = probe(tmp_path, "pair")
    assert found["top"] == "pair"

    # MK has a multiplier of 2
    assert found["devices"] == ["MA", "MB", "MK", "MK", "ML"]

    # ports on a routed metal's pin layer, the inner net X on its text layer
    labels = {text: (layer, datatype) for text, layer, datatype in found["labels"]}
    for port in ("INP", "INN", "OUT", "VDD", "VSS"):
        assert labels[port] in {(metal, 2) for metal in ROUTED}, port
    assert labels["X"] in {(metal, 25) for metal in ROUTED}


def test_integrator_is_drawn_flat_with_its_arrays_and_labels(tmp_path):
    run = generate(tmp_path, "integrator.yaml")
    assert run.returncode == 0, run.stderr
    for cell in ("ota", "tswitch", "integrator"):
        assert (tmp_path / "gds" / f"{cell}.gds").exists()

    found = probe(tmp_path, "integrator")
    devices = found["devices"]
    assert devices.count("CF") == 40
    assert devices.count("CREF") == 10
    assert "Xota_MP1" in devices and "Xcal_MT" in devices and "MTIE" in devices
    assert len(devices) == 50 + 38

    # 50 units of 8.11 um by 8.11 um
    assert found["mim_um2"] == pytest.approx(50 * 8.11 * 8.11, abs=0.01)

    # one label a net, ports on a pin layer, and IN's pin on Metal4 above the ring
    data = read_source(os.path.join(CASES, "integrator.yaml"))
    ports = data["cells"]["integrator"]["ports"]
    nets = {net for device in flatten(data, "integrator") for net in device["terminals"].values()}
    labels = {text: (layer, datatype) for text, layer, datatype in found["labels"]}
    assert set(labels) == nets
    assert len(found["labels"]) == len(nets)
    for net in nets:
        assert labels[net][0] in ROUTED, net
        assert labels[net][1] == (2 if net in ports else 25), net
    assert labels["IN"] == (50, 2)
    for net in ("Xreset_MID", "Xdump_MID", "Xcal_MID"):
        assert labels[net][1] == 25
    assert "integrator: IN routed first" in run.stdout

    # the guard ring holds the summing node, and the OTA alone has none
    ring = klayout(tmp_path, "aalvane/checks/ring.py", "-rd", f"gds={tmp_path / 'gds' / 'integrator.gds'}", "-rd", "net=IN")
    assert ring.returncode == 0, ring.stdout + ring.stderr
    assert ring.stdout.startswith("RING PASS: the VSS ring encloses")
    ring = klayout(tmp_path, "aalvane/checks/ring.py", "-rd", f"gds={tmp_path / 'gds' / 'ota.gds'}", "-rd", "net=INN")
    assert ring.returncode == 1
    assert "FAIL no closed ptap ring" in ring.stdout


def test_cap_beside_a_pair_is_drawn(tmp_path):
    run = generate(tmp_path, "with_cap.yaml")
    assert run.returncode == 0, run.stderr
    found = probe(tmp_path, "pair")
    assert found["devices"] == ["CK", "CK", "MA", "MB", "ML"]
    assert found["mim_um2"] == pytest.approx(2 * 5 * 5, abs=0.01)


def test_units_at_the_kit_limits_are_drawn(tmp_path):
    run = generate(tmp_path, "cap_limits.yaml")
    assert run.returncode == 0, run.stderr
    found = probe(tmp_path, "caps")
    assert found["devices"] == ["CA", "CB", "CB", "CB"]
    assert found["mim_um2"] == pytest.approx(75 * 75 + 3 * 2.4 * 2.4, abs=0.01)


@pytest.mark.parametrize("case, words", [
    ("with_resistor.yaml", ["RK", "'w'", "strap column"]),
    ("off_grid.yaml", ["MA", "'l'"]),
    ("cap_off_grid.yaml", ["CK", "'w'", "grid"]),
    ("cap_fingers.yaml", ["CK", "'fingers'"]),
    ("cap_narrow.yaml", ["CK", "'w'", "top plate"]),
    ("cap_short.yaml", ["CK", "'l'", "top plate"]),
    ("cap_small.yaml", ["CK", "'w'", "'l'", "1.2996 um2"]),
    ("cap_large.yaml", ["CK", "'w'", "'l'", "5625.75 um2"]),
])
def test_undrawable_list_is_refused_and_writes_nothing(tmp_path, case, words):
    run = generate(tmp_path, case)
    assert run.returncode == 1
    assert "cell pair" in run.stderr
    for word in words:
        assert word in run.stderr
    assert not (tmp_path / "gds").exists() or not list((tmp_path / "gds").iterdir())


def test_matched_groups_are_drawn_unit_by_unit_with_their_dummies(tmp_path):
    run = generate(tmp_path, "matched.yaml")
    assert run.returncode == 0, run.stderr
    devices = probe(tmp_path, "integrator")["devices"]
    counts = {name: devices.count(name) for name in set(devices)}
    assert counts["Xota_MP1"] == counts["Xota_MP2"] == 4
    assert counts["Xota_MN1"] == counts["Xota_MP3"] == 2
    assert counts["Xota_MD_pair"] == counts["Xota_MD_load"] == counts["Xota_MD_sink"] == 4
    assert (counts["CF"], counts["CREF"], counts["CD_caps"]) == (4, 2, 24)
    assert counts["Xota_MP0"] == counts["Xreset_MSB"] == 1


@pytest.mark.parametrize("change, words", [
    ({"fingers": 2, "w": "4u"}, ["cell ota, group pair", "'fingers'", "can't share a centroid"]),
    ({"l": "2u"}, ["cell ota, group pair", "'l'"]),
])
def test_unmatched_pair_is_refused_naming_its_group(tmp_path, change, words):
    data = yaml.safe_load(open(os.path.join(CASES, "matched.yaml")))
    data["cells"]["ota"]["devices"][1].update(change)
    (tmp_path / "case.yaml").write_text(yaml.safe_dump(data, sort_keys=False))
    run = klayout(tmp_path, "aalvane/layout/generate.py", "-rd", f"devices={tmp_path / 'case.yaml'}",
                  "-rd", f"out={tmp_path / 'gds'}")
    assert run.returncode == 1
    for word in words:
        assert word in run.stderr
    assert not (tmp_path / "gds").exists()


def test_a_net_the_router_refuses_is_named_and_nothing_is_written(tmp_path):
    # the router is made to refuse net X of the pair, as if it had found no way
    run = klayout(tmp_path, "tests/route_refusal.py", "-rd", f"devices={os.path.join(CASES, 'pair.yaml')}",
                  "-rd", f"out={tmp_path / 'gds'}", "-rd", "net=X")
    assert run.returncode == 1, run.stdout + run.stderr
    assert "aalvane.layout: cell pair: net X: can't join its pin" in run.stderr
    assert not (tmp_path / "gds").exists()


def drawn_height(stdout, cell):
    line = next(line for line in stdout.splitlines() if line.startswith(f"{cell}:") and " um high" in line)
    return float(line.split()[4])


def test_a_refused_first_attempt_is_routed_again_with_spare_tracks_inside_the_ring(tmp_path):
    plain = generate(tmp_path, "integrator.yaml")
    assert plain.returncode == 0, plain.stderr
    run = klayout(tmp_path, "tests/route_refusal.py", "-rd", f"devices={os.path.join(CASES, 'integrator.yaml')}",
                  "-rd", f"out={tmp_path / 'again'}", "-rd", "net=VREFL", "-rd", "times=1")
    assert run.returncode == 0, run.stdout + run.stderr

    # the case's devices stand in one band, whose channel gains two spare tracks of 0.6 um
    grown = drawn_height(run.stdout, "integrator") - drawn_height(plain.stdout, "integrator")
    assert grown == pytest.approx(2 * 0.6, abs=1e-9)

    ring = klayout(tmp_path, "aalvane/checks/ring.py", "-rd", f"gds={tmp_path / 'again' / 'integrator.gds'}", "-rd", "net=IN")
    assert ring.returncode == 0, ring.stdout + ring.stderr


def test_a_terminal_stub_holds_the_least_metal4_area_on_its_own(tmp_path):
    # pads on, just above and just below the track row at 1.8 um, and just past half a pitch, where the
    # next row up is the nearest
    offsets = ("0", "0.29", "-0.29", "0.31")
    run = klayout(tmp_path, "tests/stub_probe.py", "-rd", f"offsets={','.join(offsets)}", "-rd", f"out={tmp_path / 'stub.json'}")
    assert run.returncode == 0, run.stdout + run.stderr
    stubs = json.loads((tmp_path / "stub.json").read_text())

    # by hand: 0.2 um wide from 0.145 um below the node to 0.145 um past the track above, 0.2 x 0.89 um
    assert stubs["0"] == pytest.approx([-0.145, 0.745, 0.2, 0.178], rel=1e-9, abs=1e-9)
    assert stubs["0.29"] == pytest.approx([-0.145, 0.745, 0.2, 0.178], rel=1e-9, abs=1e-9)
    assert stubs["-0.29"] == pytest.approx([-0.435, 0.745, 0.2, 0.236], rel=1e-9, abs=1e-9)
    assert stubs["0.31"] == pytest.approx([0.31 - 0.145, 1.345, 0.2, 0.2 * (1.345 - 0.165)], rel=1e-9, abs=1e-9)

    # the kit's least Metal4 area (Mn.d) is 0.144 um2
    assert all(area >= 0.144 for _, _, _, area in stubs.values())


def test_clamps_are_drawn_beside_the_row_with_pins_on_their_buses(tmp_path):
    run = generate(tmp_path, "clamps.yaml")
    assert run.returncode == 0, run.stderr
    found = probe(tmp_path, "clamps")
    assert found["devices"] == ["DPOS", "MNEG"]
    labels = {text: (layer, datatype) for text, layer, datatype in found["labels"]}
    assert labels == {"PROT": (30, 2), "WELL": (30, 2), "VSS": (30, 2)}


def test_a_diode_beyond_the_latch_up_reach_is_refused(tmp_path):
    run = generate(tmp_path, "diode_wide.yaml")
    assert run.returncode == 1
    assert "cell clamps, device DPOS" in run.stderr and "latch-up" in run.stderr
    assert not (tmp_path / "gds").exists() or not list((tmp_path / "gds").iterdir())
