import json

import pytest

from klayout_run import draw_all, klayout

ACTIV, PSD, POLY, CONT = (1, 0), (14, 0), (5, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
METAL1_TEXT, METAL4_PIN = (8, 25), (50, 2)


def box(layer, *corners):
    return [*layer, *corners]


def text(layer, string, x, y):
    return [*layer, string, x, y]


def ring(left, bottom, right, top, layers=(ACTIV, PSD, METAL1)):
    """A loop 1 um wide with the given outer edge."""
    sides = [(left, bottom, right, bottom + 1), (left, top - 1, right, top),
             (left, bottom + 1, left + 1, top - 1), (right - 1, bottom + 1, right, top - 1)]
    return [box(layer, *side) for layer in layers for side in sides]


# The ring's outer edge runs from (0, 0) to (24, 20) um and it is 1 um wide, so its inner edge
# encloses 22 x 18 = 396.0 um2 around its centre at (12, 10) um.
RING = ring(0, 0, 24, 20)
TIES = [box(CONT, x - 0.08, 0.42, x + 0.08, 0.58) for x in (4, 12, 20)]

# an NMOS with its source and gate on IN and its drain on OUT
DEVICE = [
    box(ACTIV, 6, 8, 12, 10),
    box(POLY, 8.8, 7.5, 9.2, 13), box(POLY, 8.5, 12.2, 9.5, 13),
    box(CONT, 7.02, 8.92, 7.18, 9.08), box(METAL1, 6.8, 8.5, 7.4, 11.2),
    box(CONT, 10.52, 8.92, 10.68, 9.08), box(METAL1, 10.3, 8.5, 10.9, 9.5),
    box(CONT, 8.92, 12.52, 9.08, 12.68), box(METAL1, 8.6, 12.3, 9.4, 12.9),
]

# source to gate on Metal2, up to Metal3 and out over the ring's right side on Metal4
WIRING = [
    box(VIA1, 7.0, 10.8, 7.2, 11.0), box(VIA1, 8.9, 12.5, 9.1, 12.7),
    box(METAL2, 6.8, 10.6, 9.4, 11.2), box(METAL2, 8.6, 10.6, 9.4, 12.9),
    box(VIA2, 7.0, 10.8, 7.2, 11.0), box(METAL3, 6.8, 10.6, 16, 11.2),
    box(VIA3, 15.6, 10.8, 15.8, 11.0), box(METAL4, 15.4, 10.6, 30, 11.2),
]

LABELS = [text(METAL1_TEXT, "VSS", 12, 19.5), text(METAL1_TEXT, "IN", 7.1, 9.0),
          text(METAL1_TEXT, "OUT", 10.6, 9.0), text(METAL4_PIN, "IN", 29.5, 10.9)]


def outside_source(left, right):
    """A diffusion on IN right of the ring, 2 um high."""
    return [box(ACTIV, left, 4, right, 6), box(CONT, 24.92, 4.92, 25.08, 5.08), box(METAL1, 24.5, 4.5, 25.5, 5.5)]


def drawing(before=(), after=(), labels=LABELS, leave=()):
    """The clean layout with boxes added before or after its own, less the boxes in leave."""
    boxes = [shape for shape in RING + TIES + DEVICE + WIRING if shape not in leave]
    return {"boxes": [*before, *boxes, *after], "texts": labels}


def relabelled(old, new):
    return [text(METAL1_TEXT, new, *label[3:]) if label[2] == old else label for label in LABELS]


METAL3_LEFT = box(METAL3, -2, 10.6, 7, 11.0)
SECOND_RING = ring(-14, 0, -4, 8, layers=(ACTIV, PSD))

LAYOUTS = {
    "clean": drawing(),
    "gap": drawing(after=[box(ACTIV, 0, 0, 8, 1), box(ACTIV, 8.005, 0, 24, 1)], leave=[box(ACTIV, 0, 0, 24, 1)]),
    "step_outside": drawing(after=outside_source(24.005, 26.005), labels=LABELS + [text(METAL1_TEXT, "IN", 25, 5)]),
    "on_band": drawing(after=outside_source(23.995, 26), labels=LABELS + [text(METAL1_TEXT, "IN", 25, 5)]),
    "metal3_out": drawing(after=[box(METAL3, 6.8, 10.6, 26, 11.2)]),
    "metal3_both": drawing(after=[box(METAL3, 6.8, 10.6, 26, 11.2), METAL3_LEFT]),
    "metal3_both_reversed": drawing(before=[METAL3_LEFT, box(METAL3, 6.8, 10.6, 26, 11.2)]),
    "metal4_twice": drawing(after=[box(VIA3, 7.0, 10.8, 7.2, 11.0), box(METAL4, -5, 10.6, 7.4, 11.2)]),
    "vdd": drawing(labels=relabelled("VSS", "VDD")),
    "no_contact": drawing(leave=TIES),
    "unlabelled": drawing(labels=[label for label in LABELS if label[2] != "VSS"]),
    "two_rings": drawing(after=SECOND_RING),
    "two_rings_reversed": drawing(before=SECOND_RING),
    "two_holes": drawing(after=[box(ACTIV, 20, 1, 21, 19), box(PSD, 20, 1, 21, 19)]),
    "no_psd": drawing(leave=[shape for shape in RING if shape[:2] == list(PSD)]),
    "no_in": drawing(labels=[label for label in LABELS if label[2] != "IN"]),
    # IN labelled only on its Metal4 way out, which reaches nothing below
    "in_on_metal4_alone": drawing(leave=[box(VIA3, 15.6, 10.8, 15.8, 11.0)], labels=[label for label in LABELS if label[2] != "IN"]
                                  + [text(METAL4_PIN, "IN", 29.5, 10.9)]),
}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Every layout above as a GDS file, written in one klayout run."""
    return draw_all(tmp_path_factory.mktemp("drawn"), "tests/ring_fixture.py", LAYOUTS)


def run_check(tmp_path, path, *settings):
    return klayout(tmp_path, "aalvane/checks/ring.py", "-rd", f"gds={path}", *settings)


@pytest.fixture(scope="module")
def checked(drawn):
    """The check on every drawn layout for net IN, through its main in one klayout run, as {layout: run}."""
    spec = {name: {"gds": str(drawn / f"{name}.gds"), "net": "IN"} for name in LAYOUTS}
    spec["vdd_as_out"] = {"gds": str(drawn / "vdd.gds"), "net": "OUT", "supply": "VDD"}
    (drawn / "checks.json").write_text(json.dumps(spec))
    run = klayout(drawn, "tests/ring_all.py", "-rd", f"spec={drawn / 'checks.json'}", "-rd", f"out={drawn / 'results.json'}")
    assert run.returncode == 0, run.stderr
    return {name: Run(**found) for name, found in json.loads((drawn / "results.json").read_text()).items()}


class Run:
    def __init__(self, code, stdout):
        self.returncode, self.stdout = code, stdout


def failures(run):
    return [line for line in run.stdout.splitlines() if line.startswith("FAIL ")]


def test_the_clean_ring_passes_with_a_hand_calculated_area(tmp_path, drawn):
    # through klayout -zz -r as make runs it
    run = run_check(tmp_path, drawn / "clean.gds", "-rd", "net=IN")
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines() == [
        "RING PASS: the VSS ring encloses 396.0 um2 and holds IN's 1 diffusion, 1 gate and 2, 1 and 1 shapes "
        "on Metal1, Metal2 and Metal3, and IN crosses it with 1 shape on Metal4 and above",
    ]


def test_another_net_and_supply_are_parameters(checked):
    run = checked["vdd_as_out"]
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines() == [
        "RING PASS: the VDD ring encloses 396.0 um2 and holds OUT's 1 diffusion, 0 gates and 1, 0 and 0 shapes "
        "on Metal1, Metal2 and Metal3, and OUT crosses it with 0 shapes on Metal4 and above",
    ]


def test_in_leaving_twice_on_metal4_passes(checked):
    run = checked["metal4_twice"]
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.endswith("and IN crosses it with 2 shapes on Metal4 and above\n")


TWO_RINGS = "2 closed ptap rings where one is expected, around (-9.000, 4.000) and (12.000, 10.000) um"


@pytest.mark.parametrize("layout, lines", [
    ("gap", ["no closed ptap ring (no ptap polygon has a hole)"]),
    ("step_outside", ["IN diffusion at (25.005, 5.000) um lies outside the ring",
                      "IN shape on Metal1 at (25.000, 5.000) um lies outside the ring"]),
    # the diffusion merges with the ring, so IN and VSS are one net and the ring's Metal1 loop is IN's
    ("on_band", ["the ptap ring around (12.000, 10.000) um is on IN as well as VSS",
                 "IN diffusion at (25.000, 5.000) um lies outside the ring",
                 "IN shape on Metal1 at (0.000, 0.000) um lies outside the ring",
                 "IN shape on Metal1 at (25.000, 5.000) um lies outside the ring"]),
    ("metal3_out", ["IN crosses the ring on Metal3 at (23.000, 10.900) um"]),
    ("metal3_both", ["IN crosses the ring on Metal3 at (1.000, 10.800) and (23.000, 10.900) um"]),
    ("metal3_both_reversed", ["IN crosses the ring on Metal3 at (1.000, 10.800) and (23.000, 10.900) um"]),
    ("vdd", ["the ptap ring around (12.000, 10.000) um is on VDD, not VSS"]),
    ("no_contact", ["the ptap ring around (12.000, 10.000) um has no contact"]),
    ("unlabelled", ["the ptap ring around (12.000, 10.000) um is on an unlabelled net"]),
    ("two_rings", [TWO_RINGS]),
    ("two_rings_reversed", [TWO_RINGS]),
    ("two_holes", ["the ptap ring around (12.000, 10.000) um has 2 holes, not one loop"]),
    ("no_in", ["no shape is labelled IN"]),
    ("in_on_metal4_alone", ["IN reaches no diffusion and no gate, so the ring holds none of its devices"]),
])
def test_a_fault_gives_its_own_lines(checked, layout, lines):
    run = checked[layout]
    assert run.returncode == 1, run.stdout + run.stderr
    assert failures(run) == [f"FAIL {line}" for line in lines]
    assert run.stdout.splitlines()[-1] == f"RING FAIL: {len(lines)} problem{'s' * (len(lines) != 1)}"


@pytest.mark.parametrize("layout, words", [
    ("no_psd.gds", "no_psd.gds has no pSD (14/0)"),
    (b"not a GDS file\n", "text.gds can't be read ("),
    (None, "missing.gds is missing"),
], ids=["no pSD", "unreadable GDS", "missing GDS"])
def test_a_file_that_cannot_be_checked_fails(tmp_path, drawn, layout, words):
    # through klayout -zz -r, each a run of its own
    if isinstance(layout, bytes):
        path = tmp_path / "text.gds"
        path.write_bytes(layout)
    else:
        path = drawn / layout if layout else tmp_path / "missing.gds"
    run = run_check(tmp_path, path, "-rd", "net=IN")
    assert run.returncode == 1, run.stdout + run.stderr
    assert len(failures(run)) == 1 and words in failures(run)[0], run.stdout
    assert str(path) in failures(run)[0]


@pytest.mark.parametrize("settings, named", [(["-rd", "net=IN"], "-rd gds="), (["-rd", "gds=clean.gds"], "-rd net=")])
def test_usage_without_gds_or_net(tmp_path, settings, named):
    run = klayout(tmp_path, "aalvane/checks/ring.py", *settings)
    assert run.returncode == 2
    assert named in run.stderr


def test_a_gap_fails_through_klayout_as_make_runs_it(tmp_path, drawn):
    run = run_check(tmp_path, drawn / "gap.gds", "-rd", "net=IN")
    assert run.returncode == 1
    assert run.stdout.splitlines() == ["FAIL no closed ptap ring (no ptap polygon has a hole)", "RING FAIL: 1 problem"]
