import os

import pytest

from aalvane import netlist

CASES = os.path.join(os.path.dirname(__file__), "cases", "devices")

MIRROR = """\
.subckt mirror IN OUT VSS
XMREF IN IN VSS VSS sg13_hv_nmos w=1e-05 l=2e-06 ng=2 m=1
XMOUT OUT IN VSS VSS sg13_hv_nmos w=5e-06 l=1e-06 ng=1 m=3
XCH IN VSS cap_cmim w=1e-05 l=1e-05 m=1
.ends mirror
"""


def test_good_list_gives_expected_subcircuit(tmp_path):
    netlist.write(os.path.join(CASES, "good.yaml"), str(tmp_path))
    text = (tmp_path / "mirror.spice").read_text()
    assert text.startswith("* mirror, written by aalvane.netlist")
    assert text.endswith(MIRROR)
    assert ".subckt load OUT VDD\n" in (tmp_path / "load.spice").read_text()


def test_no_ideal_element(tmp_path):
    netlist.write(os.path.join(CASES, "good.yaml"), str(tmp_path))
    for name in ("mirror.spice", "load.spice"):
        for line in (tmp_path / name).read_text().splitlines():
            if line and not line.startswith(("*", ".")):
                assert line[0] == "X", line


def test_gate_area_against_hand_calculation(tmp_path, capsys):
    # MREF 10 um x 2 um, MOUT 3 x 5 um x 1 um, the cap has no gate: 20 + 15 = 35 um2
    assert netlist.main([os.path.join(CASES, "good.yaml"), str(tmp_path)]) == 0
    report = capsys.readouterr().out
    line = next(l for l in report.splitlines() if l.startswith("mirror:"))
    assert "3 devices" in line
    area = float(line.split("gate area")[1].split()[0])
    assert area == pytest.approx(35.0, rel=0.01)


@pytest.mark.parametrize("name", ["unknown_kind.yaml", "garbled.json", "wrong_kit.yaml"])
def test_bad_list_writes_no_netlist(tmp_path, name, capsys):
    assert netlist.main([os.path.join(CASES, name), str(tmp_path)]) == 1
    assert list(tmp_path.iterdir()) == []
    assert "aalvane.netlist:" in capsys.readouterr().err


def test_hierarchy_keeps_its_instances(tmp_path):
    netlist.write(os.path.join(CASES, "hierarchy.yaml"), str(tmp_path))
    text = (tmp_path / "buffer.spice").read_text()
    assert "Xfirst A MIDDLE VDD VSS inverter\n" in text
    assert "Xsecond MIDDLE Y VDD VSS inverter\n" in text
    assert ".subckt inverter" not in text


# merging parallel devices of an extracted netlist

EXTRACTED = """\
* extracted
.subckt pair A B G VSS
X0 A G B VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u
X1 B G A VSS sg13_hv_nmos ad=2p pd=6u as=1p ps=4u w=2u l=1u
X2 A G B VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u
+ l=1u
X3 A B cap_cmim l=8u w=8u
Cw0 A B 1.5e-15
X4 B A cap_cmim l=8u w=8u m=2
X5 A B cap_cmim l=8u w=8u
.ends pair
"""


def devices_of(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_merge_adds_multipliers_and_keeps_other_lines():
    merged = netlist.merge_parallel(EXTRACTED)
    assert devices_of(merged) == [
        "X0 A G B VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u m=3",
        "X3 A B cap_cmim l=8u w=8u m=2",
        "X4 B A cap_cmim l=8u w=8u m=2",
    ]
    assert "Cw0 A B 1.5e-15" in merged
    assert merged.startswith("* extracted\n.subckt pair A B G VSS\n")
    assert merged.rstrip().endswith(".ends pair")


@pytest.mark.parametrize("old, new", [
    ("X1 B G A VSS sg13_hv_nmos ad=2p pd=6u as=1p ps=4u", "X1 B G A VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u"),
    ("X1 B G A VSS", "X1 B A G VSS"),
    ("X1 B G A VSS sg13_hv_nmos ad=2p pd=6u as=1p ps=4u w=2u", "X1 B G A VSS sg13_hv_nmos ad=2p pd=6u as=1p ps=4u w=3u"),
    ("X1 B G A VSS sg13_hv_nmos", "X1 B G A VSS sg13_hv_pmos"),
])
def test_merge_keeps_a_device_that_differs(old, new):
    # the swapped drain keeps its own areas only when they swap with it
    merged = netlist.merge_parallel(EXTRACTED.replace(old, new))
    assert len([line for line in devices_of(merged) if "sg13_hv" in line]) == 2


def test_merge_drops_only_devices_with_every_terminal_on_one_net():
    text = "\n".join([
        ".subckt pair A B G VSS VDD",
        "X0 A G B VSS sg13_hv_nmos w=2u l=1u",
        "X1 VSS VSS VSS VSS sg13_hv_nmos ad=2p pd=6u as=0.36n ps=1.5m w=2u l=1u m=4",
        "X2 vdd VDD Vdd VDD sg13_hv_pmos w=2u l=1u",
        "X3 VSS VSS VSS A sg13_hv_nmos w=2u l=1u",
        "X4 G VSS VSS VSS sg13_hv_nmos w=2u l=1u",
        "X5 VSS VSS cap_cmim l=8u w=8u m=38",
        "X6 A VSS cap_cmim l=8u w=8u",
        ".ends pair",
    ])
    kept = devices_of(netlist.merge_parallel(text, drop_idle=True))
    assert [line.split()[0] for line in kept] == ["X0", "X3", "X4", "X6"]
    # without the option every device stays
    assert len(devices_of(netlist.merge_parallel(text))) == 7


@pytest.mark.parametrize("line, words", [
    ("X1 VSS VSS VSS sg13_hv_nmos w=2u l=1u", "four terminals"),
    ("X1 VSS cap_cmim l=8u w=8u", "two terminals"),
    ("X1 VSS VSS cap_cmim l=8u w=8u m=-1", "positive"),
])
def test_dropping_refuses_a_garbled_dummy(line, words):
    with pytest.raises(netlist.DeviceListError, match=words):
        netlist.merge_parallel(f".subckt pair VSS\n{line}\n.ends pair\n", drop_idle=True)


def test_merge_keeps_cells_apart():
    text = ".subckt one A B\nX1 A B cap_cmim l=8u w=8u\n.ends one\n.subckt two A B\nX1 A B cap_cmim l=8u w=8u\n.ends two\n"
    assert devices_of(netlist.merge_parallel(text)) == ["X1 A B cap_cmim l=8u w=8u m=1"] * 2


@pytest.mark.parametrize("old, new, words", [
    ("X4 B A cap_cmim l=8u w=8u m=2", "X4 B A cap_cmim l=8u w=8u m=2x", "m=2x|2x"),
    ("X4 B A cap_cmim l=8u w=8u m=2", "X4 B A cap_cmim l=8u w=8u m=", "not a parameter"),
    ("X4 B A cap_cmim l=8u w=8u m=2", "X4 B A cap_cmim l=8u w=8u m=0", "positive"),
    ("X0 A G B VSS sg13_hv_nmos", "X0 A G VSS sg13_hv_nmos", "four terminals"),
    ("X3 A B cap_cmim", "X3 A cap_cmim", "two terminals"),
])
def test_merge_refuses_a_garbled_device(old, new, words):
    with pytest.raises(netlist.DeviceListError, match=words):
        netlist.merge_parallel(EXTRACTED.replace(old, new))


def test_wiring_of_a_net_adds_its_capacitors_against_a_hand_sum():
    # IN to OUT 54.6 fF over two lines, to VSS 31 fF; the MIM unit, the line between others and IN to itself
    # are left out: 54.6 + 31 = 85.6 fF in all
    text = "\n".join([
        "* extracted",
        "X7 IN OUT cap_cmim l=8.11u w=8.11u",
        "Cw42 IN OUT 5.0e-14",
        "Cw43 out in 4.6f",
        "Cw46 VSS IN 3.1e-14",
        "Cw47 OUT VSS 9e-15",
        "Cw48 IN IN 1e-15",
    ])
    found = netlist.wiring_of(text, "IN")
    assert found == pytest.approx({"out": 54.6e-15, "vss": 31e-15}, rel=1e-12, abs=0)
    assert sum(found.values()) == pytest.approx(85.6e-15, rel=1e-12, abs=0)


def test_wiring_of_refuses_a_garbled_value():
    with pytest.raises(netlist.DeviceListError):
        netlist.wiring_of("Cw1 IN OUT 5e-14x\n", "IN")
