import math

import pytest

from aalvane import junction, spice
import hand
from forward_fixture import write_forward

LEAK = junction.LEAK_TABLE
FORWARD = junction.FORWARD_TABLE


def broken_copy(source, tmp_path, change):
    lines = open(source).read().splitlines()
    change(lines)
    path = tmp_path / "broken.csv"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


# committed tables

@pytest.mark.parametrize("path", [LEAK, FORWARD])
def test_tables_are_marked_generated(path):
    with open(path) as handle:
        assert handle.readline() == junction.HEADLINE + "\n"


# leakage reader

def test_width_outside_the_table_is_refused():
    low, high = junction.LEAK_WIDTHS[0], junction.LEAK_WIDTHS[-1]
    assert junction.leak_per_diffusion("tt", 27, low) > 0
    assert junction.leak_per_diffusion("tt", 27, high) > 0
    with pytest.raises(junction.JunctionError, match="outside"):
        junction.leak_per_diffusion("tt", 27, low * 0.99)
    with pytest.raises(junction.JunctionError, match="outside"):
        junction.leak_per_diffusion("tt", 27, high * 1.01)


def test_interpolated_leakage_lies_between_its_neighbours():
    below = junction.leak_per_diffusion("ss", 85, 2)
    above = junction.leak_per_diffusion("ss", 85, 4)
    middle = junction.leak_per_diffusion("ss", 85, 3)
    assert below < middle < above
    assert middle == pytest.approx(below * (above / below) ** math.log2(1.5), rel=1e-9)


def test_unknown_process_or_temperature_is_refused():
    with pytest.raises(junction.JunctionError, match="process"):
        junction.leak_per_diffusion("typical", 27, 1)
    with pytest.raises(junction.JunctionError, match="125"):
        junction.leak_per_diffusion("tt", 125, 1)


def test_missing_or_garbled_leak_table_fails(tmp_path):
    with pytest.raises(junction.JunctionError, match="can't be read"):
        junction.leak_per_diffusion("tt", 27, 1, path=str(tmp_path / "absent.csv"))

    def garble(lines):
        lines[5] = lines[5].rsplit(",", 1)[0] + ",0.2x"
    with pytest.raises(junction.JunctionError, match="line 6"):
        junction.leak_per_diffusion("tt", 27, 1, path=broken_copy(LEAK, tmp_path, garble))

    def drop(lines):
        del lines[-1]
    with pytest.raises(junction.JunctionError, match="no row"):
        junction.leak_per_diffusion("tt", 27, 1, path=broken_copy(LEAK, tmp_path, drop))


# forward reader

def test_forward_reads_a_tabulated_size():
    assert junction.forward("dpantenna", "tt", 20) > junction.forward("dpantenna", "tt", 30) > 0
    assert junction.forward("nmos_clamp", "ff_cold", 4) < 0
    with pytest.raises(junction.JunctionError, match="not tabulated"):
        junction.forward("dpantenna", "tt", 21)


def test_unknown_corner_or_device_is_refused():
    with pytest.raises(junction.JunctionError, match="corner"):
        junction.forward("guard_pmos", "tt_hot", 8)
    with pytest.raises(junction.JunctionError, match="device"):
        junction.forward("esd_diode", "tt", 8)


def test_missing_or_garbled_forward_table_fails(tmp_path):
    with pytest.raises(junction.JunctionError, match="can't be read"):
        junction.forward("dpantenna", "tt", 20, path=str(tmp_path / "absent.csv"))

    def garble(lines):
        lines[3] = lines[3].replace(",", ";")
    with pytest.raises(junction.JunctionError, match="line 4"):
        junction.forward("dpantenna", "tt", 20, path=broken_copy(FORWARD, tmp_path, garble))

    def drop(lines):
        del lines[-1]
    with pytest.raises(junction.JunctionError, match="no row at ff_cold"):
        junction.forward("dpantenna", "tt", 20, path=broken_copy(FORWARD, tmp_path, drop))


# least size

@pytest.mark.parametrize("worst", ["tt", "ff_cold"])
def test_least_size_passes_at_every_corner(tmp_path, worst):
    # one corner, first or last in the corner list, lies deeper than the rest; sizes listed from the largest
    values = {}
    for size, common, deep in ((3, -0.5, -0.6), (2, -0.7, -0.95), (1, -0.8, -1.2)):
        values[size] = {corner: deep if corner == worst else common for corner in junction.CORNERS}
    path = write_forward(tmp_path / "forward.csv", {"nmos_clamp": values})

    assert junction.least_size("nmos_clamp", lambda corner, value: value >= -1.0, path=path) == 2
    assert junction.least_size("nmos_clamp", lambda corner, value: value >= -0.9, path=path) == 3
    with pytest.raises(junction.JunctionError, match=rf"nmos_clamp.*-0\.6 V at {worst}"):
        junction.least_size("nmos_clamp", lambda corner, value: value >= -0.55, path=path)


def test_least_size_on_the_committed_table():
    # the dpantenna drops most at ff_cold, the last corner
    assert junction.least_size("dpantenna", lambda corner, value: value <= 1.0) == 50
    with pytest.raises(junction.JunctionError, match="dpantenna"):
        junction.least_size("dpantenna", lambda corner, value: value <= 0.5)


# hand checks

def test_leakage_against_a_fresh_run(tmp_path):
    # 3 um lies between the tabulated 2 um and 4 um, so the interpolation is checked too
    deck = spice.Deck(
        name="leak", title="One HV NMOS, drain and source at VCM", corner="tt", temp=27, leakage=True,
        circuit="Vd d 0 1.2\nXm d 0 d 0 sg13_hv_nmos w=3u l=0.45u ng=1",
        control="op\nlet leak = -i(vd)\nprint leak", expect=("leak",),
    )
    direct = spice.run([deck], str(tmp_path))["leak"].values["leak"] / 2 * 1e15
    assert junction.leak_per_diffusion("tt", 27, 3) == pytest.approx(direct, rel=0.05)


@pytest.mark.parametrize("side", [10, 40])
def test_dpantenna_against_the_model_cards(side):
    anode = hand.dpantenna_voltage(side, junction.CURRENT)
    assert junction.forward("dpantenna", "tt", side) == pytest.approx(anode, rel=0.005)
