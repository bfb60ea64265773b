import importlib.util
import os

import pytest

from aalvane import junction, protection, sizing, spice
from aalvane.request import read_request
import hand
from klayout_run import ROOT

VARIANT = "beam_loss"
BUILD = os.path.join(ROOT, "build", VARIANT)
RESISTOR_OSDI = "r3_cmc.osdi"

# benches/clamp.py runs as a script under signoff, so it is loaded from its file
SPEC = importlib.util.spec_from_file_location("clamp_bench", os.path.join(ROOT, "benches", "clamp.py"))
BENCH = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(BENCH)

LOG = {
    "prot_high_v": 3.288,
    "guard_high_v": 2.173,
    "prot_low_v": -1.96,
    "max_device_v": 3.364,
    "max_device_parked_v": 4.903,
    "guard_error_mv": -0.25,
    "prot_leak_fa": 3.022,
}


def log(values=LOG, extra=()):
    lines = ["Circuit: input pad protection", "Doing analysis at TEMP = 27.000000", ""]
    lines += [f"{name} = {value:.6e}" for name, value in values.items()]
    return "\n".join(lines + list(extra)) + "\n"


# figures

def test_figures_read_each_once():
    assert BENCH.figures(log()) == pytest.approx(LOG, rel=1e-6)


@pytest.mark.parametrize("text, words", [
    (log({name: value for name, value in LOG.items() if name != "guard_error_mv"}), "printed no guard_error_mv"),
    (log(extra=["prot_high_v = abc"]), "can't read"),
    (log(extra=["prot_low_v = -1.9e+00"]), "printed twice"),
    (log(extra=["Error: no such vector v(x)"]), "ngspice failed"),
    (log({**LOG, "prot_leak_fa": float("nan")}), "not a finite"),
])
def test_figures_refuse_a_bad_log(text, words):
    with pytest.raises(BENCH.BenchError, match=words):
        BENCH.figures(text)


# deck

def test_bench_refuses_an_unfilled_template(tmp_path, monkeypatch):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    with pytest.raises(BENCH.BenchError, match="template fields"):
        BENCH.main([os.path.join(ROOT, "benches", "clamp.sp")])


def test_bench_refuses_a_missing_signoff_path(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(BENCH.BenchError, match="SIGNOFF_DIR is not set"):
        BENCH.main([os.path.join(ROOT, "benches", "clamp.sp")])


def test_deck_refuses_an_empty_body():
    with pytest.raises(BENCH.BenchError, match="body"):
        BENCH.deck("Clamp bench\n\n", "header.spice", "cells.spice")


def test_deck_includes_under_the_title():
    text = BENCH.deck("Clamp bench\nVcm vcm 0 1.2\n.end\n", "/run/header.spice", "/run/cells.spice")
    assert text.splitlines()[:4] == ["Clamp bench", ".include /run/header.spice", ".include /run/cells.spice", "Vcm vcm 0 1.2"]


# one run on the schematic netlists at tt

@pytest.fixture(scope="module")
def monkeypatch_module():
    with pytest.MonkeyPatch.context() as patch:
        yield patch


def test_start_up_loads_the_resistor_model(tmp_path):
    spice.start_up(str(tmp_path), "tt")
    assert RESISTOR_OSDI in (tmp_path / ".spiceinit").read_text()


@pytest.fixture(scope="module")
def sized():
    return sizing.size(read_request(os.path.join(ROOT, "requests", f"{VARIANT}.yaml")))


@pytest.fixture(scope="module")
def schematic(tmp_path_factory, monkeypatch_module, sized):
    """The bench's six figures on the schematic cells."""
    filled = os.path.join(BUILD, "benches", "clamp.sp")
    assert os.path.exists(filled), f"{filled} is missing; run make to build {VARIANT}"
    with open(filled) as handle:
        template = handle.read()
    with open(os.path.join(ROOT, "benches", "clamp.sp")) as handle:
        current = sizing.fill(handle.read(), sized.fields, "benches/clamp.sp")
    assert template == current, f"{filled} is older than the sources; run make"

    folder = tmp_path_factory.mktemp("clamp_bench")
    header = spice.start_up(str(folder / "start"), "tt")
    monkeypatch_module.setenv("SPICE_USERINIT_DIR", str(folder / "start"))
    monkeypatch_module.setenv("PDK", spice.KIT)
    texts = []
    for cell in ("pad_protection", "ota"):
        path = os.path.join(BUILD, "netlist", f"{cell}.spice")
        assert os.path.exists(path), f"{path} is missing; run make to build {VARIANT}"
        with open(path) as handle:
            texts.append(handle.read())
    cells = folder / "cells.spice"
    cells.write_text("\n".join(texts))

    log = BENCH.simulate(BENCH.deck(template, header, str(cells)), str(folder))
    return BENCH.figures(log)


def sizes(sized):
    guard = int(sized.value("guard_clamp_fingers"))
    return guard, sized.value("diode_side") * 1e6, sized.value("clamp_w") * 1e6


def test_leakage_against_the_junction_table(schematic, sized):
    _, _, clamp = sizes(sized)
    expected = protection.leakage(junction.LEAK_TABLE, clamp) * 1e15
    measured = schematic["prot_leak_fa"]
    assert measured == pytest.approx(expected, rel=0.1), f"bench {measured:.4g} fA, hand {expected:.4g} fA"


def test_prot_high_against_the_square_law_and_the_diode(schematic, sized):
    guard, side, _ = sizes(sized)
    at = {n: junction.forward("guard_pmos", "tt", n) for n in (8, 32)}
    source = hand.square_law_voltage(at[8], 8, at[32], 32, guard)
    diode = hand.dpantenna_voltage(side, protection.CLAMP_CURRENT)
    measured = schematic["prot_high_v"]
    assert measured == pytest.approx(source + diode, rel=0.03), (
        f"bench {measured:.4g} V, hand {source:.4g} V + {diode:.4g} V = {source + diode:.4g} V")


def test_guard_high_against_the_table(schematic, sized):
    guard, _, _ = sizes(sized)
    expected = junction.forward("guard_pmos", "tt", guard)
    measured = schematic["guard_high_v"]
    assert measured == pytest.approx(expected, rel=0.02), f"bench {measured:.4g} V, table {expected:.4g} V"


@pytest.mark.xfail(strict=True, reason=(
    "parked, MPARK's gate sits at VDD while 1 mA out of PAD pulls PROT to -1.6 V, so 4.9 V lie across its gate "
    "(the extracted bench reads 4.86 V to 4.94 V over the corners of both variants); listed as aalvane:miss:clamp_parked_device_v"))
def test_parked_devices_within_the_limit(schematic):
    assert schematic["max_device_parked_v"] <= protection.DEVICE_LIMIT, schematic


def test_max_device_between_prot_and_the_limit(schematic):
    measured, prot = schematic["max_device_v"], schematic["prot_high_v"]
    assert prot <= measured <= protection.DEVICE_LIMIT, (
        f"max_device_v {measured:.4g} V, prot_high_v {prot:.4g} V, limit {protection.DEVICE_LIMIT:.4g} V")
