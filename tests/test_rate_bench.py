"""The count-rate bench: its parameters, its plan, one fit for bench and prediction, and two figures against hand calculations."""

import importlib.util
import os

import numpy as np
import pytest

from aalvane import laws, netlist, rate, sizing, spice
from aalvane.request import read_request

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VARIANT = "beam_loss"

# benches/rate.py runs as a script under signoff, so it is loaded from its file
SPEC = importlib.util.spec_from_file_location("rate_bench", os.path.join(ROOT, "benches", "rate.py"))
BENCH = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(BENCH)


@pytest.fixture(scope="module")
def sized():
    return sizing.size(read_request(os.path.join(ROOT, "requests", f"{VARIANT}.yaml")))


@pytest.fixture(scope="module")
def template(sized):
    with open(os.path.join(ROOT, "benches", "rate.sp")) as handle:
        return sizing.fill(handle.read(), sized.fields, "benches/rate.sp")


# parameters and plan

def test_parameters_of_the_filled_template(sized, template):
    values = BENCH.parameters(template)
    assert values["utp"] == pytest.approx(sized.value("vth"), rel=1e-5)
    assert values["ltp"] == pytest.approx(sized.value("ltp"), rel=1e-5)
    assert values["spacing"] == pytest.approx(1 / sized.request.count_rate_ceiling, rel=1e-6)
    assert values["tau_load"] == pytest.approx(sized.value("tau_load"), rel=1e-5)


@pytest.mark.parametrize("old, new, words", [
    ("tau_load=", "tau_lead=", "sets no tau_load"),
    ("qref=", "qref=1p0p ", "not a number"),
])
def test_parameters_refuse_a_missing_or_garbled_value(template, old, new, words):
    with pytest.raises(BENCH.BenchError, match=words):
        BENCH.parameters(template.replace(old, new, 1))


def test_plan_holds_the_windows_by_count(template):
    values = BENCH.parameters(template)
    for current in rate.CURRENTS:
        period = values["qref"] / current
        first = values["cf"] * (values["utp"] - values["vcm"]) / current

        # unloaded: lead-in, three intervals and a spare after the first crossing
        _, _, end = BENCH.plan(values, current, loaded=False)
        assert end - BENCH.JOIN - first == pytest.approx((rate.INTERVALS + 3) * period, rel=1e-9)

        # loaded: 20 tau_load with a lead-in burst and an end burst, and five bursts of two at least
        tstep, _, end = BENCH.plan(values, current, loaded=True)
        length = end - BENCH.JOIN - first - values["tau_load"]
        assert length >= (rate.TAUS + BENCH.END_TAUS) * values["tau_load"] * (1 - 1e-12)
        assert length >= (rate.TAUS * values["tau_load"] + BENCH.END_EVENTS * period) * (1 - 1e-12)
        assert length >= (rate.BURSTS + 2) * 2 * period * (1 - 1e-12)
        assert tstep == pytest.approx(period / BENCH.RAMP_STEPS, rel=1e-9)

    # a retry stretches what follows the first crossing, finer divides tstep, and the hold follows the switch
    once = BENCH.plan(values, 1e-6, True, rate.STRETCH_CURRENT)
    again = BENCH.plan(values, 1e-6, True, rate.STRETCH_CURRENT, longer=BENCH.LONGER, finer=5)
    assert again[2] - once[2] > (BENCH.LONGER - 1) * rate.TAUS * values["tau_load"]
    assert again[0] == pytest.approx(once[0] / 5, rel=1e-9)
    assert once[1] - once[2] == pytest.approx(BENCH.HOLD_SPACINGS[True] * values["spacing"], rel=1e-9)
    unloaded = BENCH.plan(values, 1e-6, False, rate.STRETCH_CURRENT)
    assert unloaded[1] - unloaded[2] == pytest.approx(BENCH.HOLD_SPACINGS[False] * values["spacing"], rel=1e-9)


# one fit for the bench and the prediction

def test_bench_and_prediction_read_the_same_rates_alike(sized):
    currents = np.array(rate.CURRENTS + (rate.STRETCH_CURRENT,))
    model = laws.count_rate(currents, sized.value("cref"), sizing.VREF, 0.0, sizing.CL, sized.value("cf"),
                            sized.value("gm_pair"), sized.request.count_rate_ceiling)
    figures = rate.figures(rate.CURRENTS, model[:-1], model[:-1], model[-1], model[-1], rate.STRETCH_CURRENT)
    predicted = {p.figure: p.value for p in sized.predictions if p.figure.startswith("rate.")}
    assert figures["linearity_pct"] == predicted["rate.linearity_pct"]
    assert figures["linearity_2u6_pct"] == predicted["rate.linearity_2u6_pct"]
    assert figures["qref_noload"] == pytest.approx(predicted["rate.qref_noload_fc"], rel=1e-12, abs=0)


# two figures of the bench against hand calculations, on the extracted block at tt

@pytest.fixture(scope="module")
def extracted(tmp_path_factory, monkeypatch_module):
    folder = tmp_path_factory.mktemp("rate_bench")
    cells = spice.extract(VARIANT, str(folder), ROOT)
    header = spice.start_up(str(folder / "start"), "tt")
    monkeypatch_module.setenv("SPICE_USERINIT_DIR", str(folder / "start"))
    monkeypatch_module.setenv("PDK", spice.KIT)
    with open(cells) as handle:
        text = handle.read()
    return folder, header, BENCH.merged_cells(cells, header, str(folder)), text


@pytest.fixture(scope="module")
def monkeypatch_module():
    with pytest.MonkeyPatch.context() as patch:
        yield patch


def test_charge_per_event_at_1_ua_against_the_netlist_capacitors(template, extracted):
    """One unloaded point, about 6 s of CPU. Q = I/rate against (Cref + wiring)·Vref from the netlist."""
    folder, header, cells, text = extracted
    mim, wiring, units = netlist.capacitance_between(text, "top", "bottom")
    assert units == 10
    hand = (mim + wiring) * sizing.VREF

    values = BENCH.parameters(template)
    found, *_ = BENCH.point(template, values, header, cells, str(folder), 1e-6, loaded=False)
    measured = 1e-6 / found
    assert measured == pytest.approx(hand, rel=0.02)


def test_first_event_at_10_na_against_the_ramp_and_tau_load(template, extracted):
    """One loaded point, about 8 s of CPU. Cf from the netlist's units and wiring between IN and OUT."""
    folder, header, cells, text = extracted
    mim, wiring, _ = netlist.capacitance_between(text, "in", "out")
    values = BENCH.parameters(template)
    hand = (mim + wiring) * (values["utp"] - values["vcm"]) / 10e-9 + values["tau_load"]

    _, train, *_ = BENCH.point(template, values, header, cells, str(folder), 10e-9, loaded=True)
    assert rate.first_event(train, BENCH.JOIN) == pytest.approx(hand, rel=0.03)


def test_merged_fingers_give_the_rate_of_the_extracted_netlist(template, extracted, tmp_path):
    """One unloaded point at 300 nA on both netlists, about 9 s of CPU. The bench's own tstep check
    holds 0.05 %, so the merge must keep the rate at least that close."""
    folder, header, merged, _ = extracted
    values = BENCH.parameters(template)
    whole = os.path.join(str(folder), "extracted", "integrator.spice")
    rates = [BENCH.point(template, values, header, cells, str(tmp_path / name), 300e-9, loaded=False)[0]
             for name, cells in (("merged", merged), ("whole", whole))]
    assert rates[0] == pytest.approx(rates[1], rel=5e-4)

    # 153 devices became 55 in the beam-loss block when this was written; in the layout of commit 1bfb308
    # 216 became 41, its seven dummy MOSFETs and its dummy capacitor units left out
    counts = []
    for path in (merged, whole):
        with open(path) as handle:
            counts.append(sum(line[:1] in "xX" for line in netlist.logical_lines(handle.read()) if line))
    assert counts[0] < 0.5 * counts[1]


def test_one_ngspice_runs_a_sweep_as_decks_of_their_own_would(template, extracted, tmp_path):
    """Two unloaded points in one ngspice, about 4 s of CPU, against the second point alone, about 2 s:
    alterparam and reset give the second run the waveform, time point for time point, of a deck of its own."""
    _, header, cells, _ = extracted
    values = BENCH.parameters(template)
    level = values["utp"] + BENCH.RUNAWAY
    runs = [(current, None, *BENCH.plan(values, current, False)) for current in (300e-9, 100e-9)]
    text = BENCH.deck(template, header, cells, 300e-9, False, *runs[0][2:], None, level, runs=runs[1:])
    assert text.count("\ntran ") == 2 and "alterparam iin=1e-07" in text and "wrdata 100na/wave.txt" in text
    place, _ = BENCH.run_deck("noload", text, str(tmp_path), ["300na", "100na"])

    alone = BENCH.deck(template, header, cells, 100e-9, False, *runs[1][2:], None, level)
    _, wave, _ = BENCH.simulate("alone", alone, str(tmp_path))
    with open(os.path.join(place, "100na", "wave.txt")) as together, open(wave) as single:
        assert together.read() == single.read()


def test_a_sweep_runs_again_on_its_own_only_the_point_too_short_for_its_window(template, tmp_path, monkeypatch):
    values = BENCH.parameters(template)
    monkeypatch.setattr(BENCH, "run_deck", lambda name, text, folder, runs: (str(tmp_path), 1.0))

    def judged(values, name, events, wave, current, loaded, stretch, tstop, tswitch):
        if current == 30e-9:
            raise rate.TooShort(f"{name}: too short")
        return current * 1e14, "train", None

    again = []

    def retried(template, values, header, cells, folder, current, loaded, stretch=None, finer=1, first=0):
        again.append((current, first))
        return 3e6, "longer train", None, 2.5, 1

    monkeypatch.setattr(BENCH, "judge", judged)
    monkeypatch.setattr(BENCH, "point", retried)
    found, cpu = BENCH.sweep(template, values, "header.spice", "cells.spice", str(tmp_path), False)
    assert again == [(30e-9, 1)]
    assert [retries for *_, retries in found] == [0, 1, 0, 0, 0]
    assert found[1][:2] == (3e6, "longer train") and cpu == pytest.approx(3.5)


def test_merging_refuses_mismatch_models(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOShv.lib mos_tt_mismatch\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("X1 A B cap_cmim l=8u w=8u\n")
    with pytest.raises(BENCH.BenchError, match="mismatch"):
        BENCH.merged_cells(str(cells), str(header), str(tmp_path))


def test_inside_bursts_counts_the_own_window_only(template):
    values = BENCH.parameters(template)
    _, _, tswitch = BENCH.plan(values, 1e-6, False, rate.STRETCH_CURRENT)
    spacing = values["spacing"]
    starts = np.array([1e-6, 2e-6, 2e-6 + spacing, 4e-6, tswitch + spacing, tswitch + 2 * spacing])
    time = np.array([0.0, tswitch + 1e-6])
    train = rate.Train(starts, time, [1.2, 1.2], [1.2, 1.3], spacing, values["utp"], values["td"])
    assert BENCH.inside_bursts(values, train, 1e-6, False, rate.STRETCH_CURRENT, 0) == 1


# a run stopped where OUT runs away

def fake_run(folder, starts, end, rising):
    """Event and wave files as ngspice writes them, for a run that ended at `end`."""
    os.makedirs(folder, exist_ok=True)
    lines = ["", "**** Results Data ****", "", "Time or Step", "start", "", "", "0.0000000000e+00    0s"]
    for start in starts:
        lines += [f"{start:.10e}    1s", f"{start + 0.3e-9:.10e}    0s"]
    events = os.path.join(folder, "events.txt")
    with open(events, "w") as out:
        out.write("\n".join(lines) + "\n")
    wave = os.path.join(folder, "wave.txt")
    with open(wave, "w") as out:
        out.write(" time v(in) v(out)\n")
        for time in np.linspace(0.0, end, 400):
            level = 1.2 + (time / end if rising else 0.0)
            out.write(f" {time:.12e} 1.2 {level:.12e}\n")
    return events, wave


@pytest.mark.parametrize("rising", [True, False])
def test_a_run_stopped_as_out_runs_away_is_held_or_refused(template, tmp_path, monkeypatch, rising):
    values = BENCH.parameters(template)
    spacing = values["spacing"]
    starts = [1e-6] + [1.5e-6 + step * spacing for step in range(10)]
    end = starts[-1] + 0.4 * spacing
    assert end < BENCH.plan(values, 1e-6, False, rate.STRETCH_CURRENT)[2]

    def stopped(name, text, folder):
        assert "stop when v(out) >" in text
        return (*fake_run(os.path.join(folder, name), starts, end, rising), 1.0)

    monkeypatch.setattr(BENCH, "simulate", stopped)
    arguments = (template, values, "header.spice", "cells.spice", str(tmp_path), 1e-6, False, rate.STRETCH_CURRENT)
    if rising:
        value, _, after, _, retries = BENCH.point(*arguments)
        assert value == pytest.approx(1 / spacing, rel=1e-6)
        assert after == (value, True) and retries == 0
    else:
        with pytest.raises(BENCH.BenchError, match="not held at the ceiling"):
            BENCH.point(*arguments)
