import numpy as np
import pytest

from aalvane import laws, rate

SPACING = 0.5e-6
LEVEL = 1.7
DELAY = 50e-9

CURRENT = 1e-6
CHARGE = 1e-12
CF = 1e-12
CLOAD = 1e-9

EVENTS = """
**** Results Data ****

Time or Step
go


0.000000000e+00    0s
3.278700000e-06    1s
3.279000000e-06    0s
3.779110000e-06    1s
3.779410000e-06    0s


**** Messages ****

**** Statistics ****

Operating point analog/event alternations:  1
Transient analysis load calls:              6839
"""

WAVE = """ time            v(in)           v(out)
 0.00000000e+00  1.20007086e+00  1.20007086e+00
 1.00000000e-09  1.20007086e+00  1.20007086e+00
"""


def wave(crossings, v_in):
    """OUT rising through LEVEL at 1 V/µs at each crossing, with v_in held across it."""
    time, inside, out = [0.0], [v_in[0]], [LEVEL - 0.5]
    for at, value in zip(crossings, v_in):
        time += [at - 20e-9, at + 30e-9]
        inside += [value, value]
        out += [LEVEL - 0.02, LEVEL + 0.03]
    return np.array(time), np.array(inside), np.array(out)


def run_away(waveform, after, end=1e-3):
    """The same waveform with OUT rising at 0.1 V/µs from `after` on, as while the injector falls behind."""
    time, v_in, out = waveform
    keep = time < after
    level = np.interp(after, time, out)
    return (np.append(time[keep], [after, end]), np.append(v_in[keep], [v_in[keep][-1]] * 2),
            np.append(out[keep], [level, level + 0.1e6 * (end - after)]))


def alternating(count, imbalance, first=2e-6):
    """Bursts of 7 and 8 events in turn. A 7-burst takes `imbalance` more of the detector's charge than it
    injects, so the load holds that much less after it than after an 8-burst."""
    sizes = ([7, 8] * count)[:count]
    crossings, v_in, starts = [first], [], []
    for index, size in enumerate(sizes):
        before = sizes[index - 1] if index else 8
        v_in.append(1.2 - (imbalance / (CF + CLOAD) if before == 7 else 0.0))
        sign = 1 if size == 7 else -1
        crossings.append(crossings[-1] + (size * CHARGE + sign * imbalance) / CURRENT)

        # the digital start lags the crossing by up to one analog step
        lag = DELAY + (7e-9 * index) % 20e-9
        starts += [crossings[index] + lag + step * SPACING for step in range(size)]
    crossings.pop()
    return rate.Train(starts, *wave(crossings, v_in), SPACING, LEVEL, DELAY)


def regular(count, period=1e-6):
    crossings = period * np.arange(1, count + 1)
    return rate.Train(crossings + DELAY, *wave(crossings, np.full(count, 1.2)), SPACING, LEVEL, DELAY)


def loaded(train, **options):
    return rate.loaded_rate(train, CURRENT, tau_load=5e-6, cf=CF, cload=CLOAD, **options)


# hand values

def test_crossings_every_microsecond_give_1_mhz():
    assert rate.unloaded_rate(regular(5)) == pytest.approx(1e6, rel=1e-12, abs=0)


def test_crossing_interpolated_between_two_samples():
    # 1.68 V to 1.78 V over 100 ns crosses 1.7 V a fifth of the way
    time = np.array([0.0, 1.00e-6, 1.10e-6])
    train = rate.Train([1.2e-6], time, [1.2, 1.2, 1.3], [1.0, 1.68, 1.78], SPACING, LEVEL, DELAY)
    assert train.crossings[0] == pytest.approx(1.02e-6, rel=1e-12, abs=0)
    assert train.v_in[0] == pytest.approx(1.22, rel=1e-12, abs=0)


def test_crossing_after_the_start_less_delay_is_not_taken():
    time = np.array([0.0, 1.00e-6, 1.10e-6])
    train = rate.Train([1.04e-6, 3e-6], time, [1.2] * 3, [1.0, 1.68, 1.78], SPACING, LEVEL, DELAY)
    with pytest.raises(rate.RateError, match="event 0 at 1.04e-06 s has no crossing"):
        rate.window_rate(train, 0, 1)


def test_crossing_margin_just_inside_and_just_outside():
    # the crossing at 1.02 µs, and starts half the delay later than the delay after it, give or take 1 ps
    time = np.array([0.0, 1.00e-6, 1.10e-6])
    margin = rate.CROSSING_MARGIN * DELAY
    inside = rate.Train([1.02e-6 + DELAY - margin + 1e-12], time, [1.2] * 3, [1.0, 1.68, 1.78], SPACING, LEVEL, DELAY)
    outside = rate.Train([1.02e-6 + DELAY - margin - 1e-12], time, [1.2] * 3, [1.0, 1.68, 1.78], SPACING, LEVEL, DELAY)
    assert inside.crossings[0] == pytest.approx(1.02e-6, rel=1e-12, abs=0)
    assert np.isnan(outside.crossings[0])


# loaded windows

def test_loaded_rate_is_true_over_matched_windows_only():
    train = alternating(24, imbalance=0.2e-12)
    true = CURRENT / CHARGE
    assert loaded(train) == pytest.approx(true, rel=1e-9, abs=0)

    # a 7-burst and an 8-burst end on the same state; one burst more does not
    heads = np.flatnonzero(train.burst)
    assert heads.size == 24
    assert rate.window_rate(train, heads[1], heads[3]) == pytest.approx(true, rel=1e-9, abs=0)
    assert rate.window_rate(train, heads[1], heads[5]) == pytest.approx(true, rel=1e-9, abs=0)
    unmatched = rate.window_rate(train, heads[1], heads[4])
    assert unmatched == pytest.approx(23 / (23e-6 - 0.2e-6), rel=1e-9, abs=0)
    assert abs(unmatched / true - 1) > 1e-3


def test_match_tolerance_just_inside_and_just_outside():
    train = alternating(12, imbalance=0.2e-12)
    heads = np.flatnonzero(train.burst)
    options = dict(current=CURRENT, tau_load=5e-6, cf=CF, cload=CLOAD, bursts=3, taus=0)

    # the first candidate, three bursts on, holds 0.2 pC apart over 22.8 µs at 1 µA
    apart = 0.2 / 22.8
    inside = rate.loaded_window(train, 0, match=apart * (1 + 1e-6), **options)
    outside = rate.loaded_window(train, 0, match=apart * (1 - 1e-6), **options)
    assert inside[1:] == (heads[1], heads[4])
    assert outside[1:] == (heads[1], heads[5])

    # the raw count over the unmatched window is 0.88 % high, and the credited charge mends it
    assert rate.window_rate(train, heads[1], heads[4]) == pytest.approx(23 / 22.8e-6, rel=1e-9, abs=0)
    assert inside[0] == pytest.approx(CURRENT / CHARGE, rel=1e-9, abs=0)
    assert outside[0] == pytest.approx(CURRENT / CHARGE, rel=1e-9, abs=0)


def test_no_matched_window_names_the_nearest():
    train = alternating(7, imbalance=0.2e-12)

    # the only candidate, five bursts on, holds 0.2 pC apart over 37.8 µs, and the match is 0.5 %
    with pytest.raises(rate.RateError, match="over 7 bursts: the nearest holds 0.529 % of I·T apart"):
        loaded(train, taus=0, bursts=5, match=0.005)
    assert loaded(train, taus=0, bursts=5) == pytest.approx(CURRENT / CHARGE, rel=1e-9, abs=0)
    with pytest.raises(rate.RateError, match="too short"):
        loaded(train)


def test_window_cut_inside_a_burst_is_refused():
    train = alternating(8, imbalance=0.2e-12)
    with pytest.raises(rate.RateError, match="a window cut inside a burst: event 5"):
        rate.window_rate(train, 0, 5)


# refusals of the rules

def test_too_few_events():
    with pytest.raises(rate.RateError, match="too few events: 4"):
        rate.unloaded_rate(regular(4))
    with pytest.raises(rate.RateError, match="too few events: 30 events in 4 bursts"):
        loaded(alternating(4, imbalance=0.2e-12))


def test_events_out_of_order():
    with pytest.raises(rate.RateError, match="events out of order: event 2 at 2e-06 s"):
        rate.Train([1e-6, 3e-6, 2e-6], *wave([0.5e-6], [1.2]), SPACING, LEVEL, DELAY)


def test_bursts_in_an_unloaded_run_are_counted_between_burst_starts():
    # a broken block bursts without the load; the window ends on burst starts, as under the load
    train = alternating(6, imbalance=0.0)
    heads = np.flatnonzero(train.burst)
    assert rate.unloaded_rate(train) == pytest.approx(rate.window_rate(train, heads[1], heads[-1]), rel=1e-12, abs=0)
    assert rate.unloaded_rate(train) == pytest.approx(CURRENT / CHARGE, rel=1e-9, abs=0)
    with pytest.raises(rate.TooShort, match="3 burst starts hold fewer than 3 bursts"):
        rate.unloaded_rate(alternating(4, imbalance=0.0))


def test_unloaded_run_held_at_the_spacing_reads_the_ceiling():
    # two ordinary events, then every gap the spacing
    starts = [1e-6, 2e-6] + [2e-6 + step * SPACING for step in range(1, 8)]
    waveform = wave([1e-6 - DELAY, 2e-6 - DELAY], [1.2, 1.2])
    train = rate.Train(starts, *run_away(waveform, 2.1e-6), SPACING, LEVEL, DELAY)
    assert rate.unloaded_rate(train) == pytest.approx(1 / SPACING, rel=1e-12, abs=0)

    # with OUT not rising the tail is a burst, and too few bursts follow the lead-in
    with pytest.raises(rate.TooShort, match="hold fewer than 3 bursts"):
        rate.unloaded_rate(rate.Train(starts, *waveform, SPACING, LEVEL, DELAY))


def test_rate_of_zero_or_less_is_refused():
    with pytest.raises(rate.RateError, match="not positive"):
        rate.positive_rate(-1.0, "run")
    with pytest.raises(rate.RateError, match="finite"):
        rate.positive_rate(np.inf, "run")


# held and continued trains

def test_held_tail_at_the_ceiling():
    starts = np.concatenate([[1e-6, 3e-6], 4e-6 + SPACING * np.arange(12)])
    train = rate.Train(starts, *run_away(wave([0.5e-6], [1.2]), 3.5e-6), SPACING, LEVEL, DELAY)
    assert rate.held_rate(train, after=0.0) == pytest.approx(1 / SPACING, rel=1e-12, abs=0)
    assert rate.segment_rate(train, 0.0, loaded=False) == (pytest.approx(1 / SPACING, rel=1e-12, abs=0), True)
    with pytest.raises(rate.RateError, match="held tail has 3 gaps"):
        rate.held_rate(rate.Train(starts[:6], *wave([0.5e-6], [1.2]), SPACING, LEVEL, DELAY), after=0.0)


def bursts_then_tail(tail):
    """Loaded bursts of three events, then a tail of spacing gaps that holds `tail` events."""
    heads = [2e-6, 5e-6, 8e-6]
    starts = [head + step * SPACING for head in heads for step in range(3)]
    starts += [11e-6 + step * SPACING for step in range(tail)]
    crossings = [head - DELAY for head in heads + [11e-6]]
    return rate.Train(starts, *run_away(wave(crossings, [1.2] * 4), 11.1e-6), SPACING, LEVEL, DELAY)


def test_loaded_tail_is_held_only_past_twice_the_longest_burst():
    # bursts of 3 before it, so a tail of 6 events may be a burst and one of 7 is held
    options = dict(current=CURRENT, tau_load=5e-6, cf=CF, cload=CLOAD)
    found, held = rate.segment_rate(bursts_then_tail(7), 10e-6, **options)
    assert held and found == pytest.approx(1 / SPACING, rel=1e-12, abs=0)
    with pytest.raises(rate.RateError, match="too few events"):
        rate.segment_rate(bursts_then_tail(6), 10e-6, **options)


def test_window_may_start_after_the_first_burst_past_the_lead_in():
    # the second burst begins away from the state that the later ones share
    train = alternating(12, imbalance=0.2e-12)
    heads = np.flatnonzero(train.burst)
    train.v_in[heads[1]] += 1e-3
    assert loaded(train, taus=0) == pytest.approx(rate.window_rate(train, heads[2], heads[4]), rel=1e-12, abs=0)
    assert loaded(train, taus=0) == pytest.approx(CURRENT / CHARGE, rel=1e-9, abs=0)


def test_continuation_takes_its_first_burst_as_lead_in():
    train = alternating(24, imbalance=0.2e-12)

    # the segment opens inside the third burst
    after = train.starts[17]
    found, held = rate.segment_rate(train, after, CURRENT, 5e-6, CF, CLOAD)
    assert not held
    assert found == pytest.approx(CURRENT / CHARGE, rel=1e-9, abs=0)


def test_least_spacing_and_first_event():
    assert rate.least_spacing([regular(1), alternating(4, imbalance=0.0)]) == pytest.approx(SPACING, rel=1e-12)
    with pytest.raises(rate.RateError, match="none of the 1 runs"):
        rate.least_spacing([regular(1)])
    assert rate.first_event(regular(3), join=0.5e-6) == pytest.approx(0.55e-6, rel=1e-12)


# files

def test_event_file_read(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text(EVENTS)
    assert rate.read_events(path).tolist() == [3.2787e-6, 3.77911e-6]


@pytest.mark.parametrize("text, message", [
    ("", "no 'Time or Step' line followed by the node go"),
    ("Time or Step\ngo\n\n**** Messages ****\n", "no data lines under go"),
    ("Time or Step\ngo\n0.0 0s\n1e-6 1s extra\n", "line 4: not a time and a state: 1e-6 1s extra"),
    ("Time or Step\ngo\n0.0 0s\n1e-6 2s\n", "line 4: not a time and a state"),
    ("Time or Step\ngo\n0.0 0s\n2e-6 1s\n1e-6 0s\n", "line 5: time 1e-06 s does not rise after 2e-06 s"),
    ("Time or Step\ngo\n0.0 Us\n2e-6 1s\n3e-6 Us\n", "line 5: go goes unknown at 3e-06 s"),
])
def test_bad_event_file(tmp_path, text, message):
    path = tmp_path / "events.txt"
    path.write_text(text)
    with pytest.raises(rate.RateError, match=message):
        rate.read_events(path)


def test_wave_file_read(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(WAVE)
    time, v_in, v_out = rate.read_wave(path)
    assert time.tolist() == [0.0, 1e-9]
    assert v_in.tolist() == v_out.tolist() == [1.20007086, 1.20007086]


@pytest.mark.parametrize("text, message", [
    ("time v(in)\n0 1\n1 1\n", r"the header is time v\(in\)"),
    (" time v(in) v(out)\n0 1.2 1.2\n1e-9 1.2\n", r"line 3: not three finite numbers: 1e-9 1.2"),
    (" time v(in) v(out)\n0 1.2 1.2\n1e-9 nan 1.2\n", "line 3: not three finite numbers"),
    (" time v(in) v(out)\n0 1.2 1.2\n", "1 rows"),
    (" time v(in) v(out)\n0 1.2 1.2\n1e-9 1.2 1.2\n1e-9 1.2 1.2\n", "line 4: time 1e-09 s does not rise"),
])
def test_bad_wave_file(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(rate.RateError, match=message):
        rate.read_wave(path)


def test_missing_files(tmp_path):
    with pytest.raises(rate.RateError, match="can't be read"):
        rate.read_events(tmp_path / "events.txt")
    with pytest.raises(rate.RateError, match="can't be read"):
        rate.read_wave(tmp_path / "wave.txt")


def test_train_read_from_both_files(tmp_path):
    crossings = np.array([1e-6, 2e-6, 3e-6, 4e-6, 5e-6])
    time, v_in, v_out = wave(crossings, np.full(5, 1.2))
    lines = ["Time or Step", "go", "0.0 0s"]
    for start in crossings + DELAY:
        lines += [f"{start:.9e} 1s", f"{start + 3e-7:.9e} 0s"]
    (tmp_path / "events.txt").write_text("\n".join(lines + ["**** Messages ****"]))
    rows = [f"{a:.8e} {b:.8e} {c:.8e}" for a, b, c in zip(time, v_in, v_out)]
    (tmp_path / "wave.txt").write_text("\n".join([" time v(in) v(out)"] + rows))
    train = rate.read_train(tmp_path / "events.txt", tmp_path / "wave.txt", SPACING, LEVEL, DELAY)
    assert rate.unloaded_rate(train) == pytest.approx(1e6, rel=1e-9, abs=0)


# figures

CURRENTS = np.array([0.1e-6, 0.2e-6, 0.5e-6, 1e-6])


def test_linearity_takes_the_worse_sweep_in_either_order():
    ideal = CURRENTS / CHARGE
    bent = ideal * np.array([1, 1.002, 1, 1])
    slight = ideal * np.array([1, 1, 1.0005, 1])
    worse = laws.line_fit(CURRENTS, bent).worst_pct
    better = laws.line_fit(CURRENTS, slight).worst_pct
    assert worse > better

    unloaded_worse = rate.figures(CURRENTS, bent, slight, 2.6e6, 2.6e6, 2.6e-6)
    assert unloaded_worse["linearity_pct"] == worse
    assert unloaded_worse["linearity_load_pct"] == better
    loaded_worse = rate.figures(CURRENTS, slight, bent, 2.6e6, 2.6e6, 2.6e-6)
    assert loaded_worse["linearity_pct"] == worse
    assert loaded_worse["linearity_load_pct"] == worse


def test_qref_from_rates_of_i_over_q():
    found = rate.figures(CURRENTS, CURRENTS / CHARGE, CURRENTS / CHARGE, 2.6e6, 2.6e6, 2.6e-6)
    assert found["qref"] == pytest.approx(CHARGE, rel=1e-9, abs=0)
    assert found["qref_noload"] == pytest.approx(CHARGE, rel=1e-12, abs=0)
    assert found["linearity_2u6_pct"] == pytest.approx(0, abs=1e-9)


def test_loaded_sweep_held_flat_is_held_to_the_unloaded_line():
    # every loaded run held at 2.5 MHz: against the unloaded line I/Q the 10 nA point (100 kHz on a
    # 100 fC Qref) reads 2400 % high, and Qref is taken from the unloaded line
    ideal = CURRENTS / CHARGE
    found = rate.figures(CURRENTS, ideal, np.full(CURRENTS.shape, 2.5e6), 2.6e6, 2.6e6, 2.6e-6)
    assert found["linearity_load_pct"] == pytest.approx(100 * (2.5e6 - CURRENTS[0] / CHARGE) / (CURRENTS[0] / CHARGE), rel=1e-6)
    assert found["linearity_pct"] == found["linearity_load_pct"]
    assert found["qref"] == pytest.approx(CHARGE, rel=1e-9, abs=0)

    # a loaded line just steeper than half the unloaded one still counts, just less steep does not
    for share, counts in ((0.51, True), (0.49, False)):
        straight = 0.5e5 + share * CURRENTS / CHARGE
        found = rate.figures(CURRENTS, ideal, straight, 2.6e6, 2.6e6, 2.6e-6)
        assert (found["linearity_load_pct"] < 1e-6) is counts
        assert found["qref"] == pytest.approx(CHARGE / share if counts else CHARGE, rel=1e-6, abs=0)

    # an unloaded sweep that falls is refused
    with pytest.raises(rate.RateError, match="unloaded sweep's slope is .* not positive"):
        rate.figures(CURRENTS, 2e6 - 0.5 * ideal, ideal, 2.6e6, 2.6e6, 2.6e-6)


def test_figures_refuse_descending_currents_and_a_zero_rate():
    with pytest.raises(rate.RateError, match="current 2 = 2e-07 A does not ascend from 5e-07 A"):
        rate.figures(CURRENTS[[0, 2, 1, 3]], CURRENTS / CHARGE, CURRENTS / CHARGE, 2.6e6, 2.6e6, 2.6e-6)
    with pytest.raises(rate.RateError, match="loaded sweep: rate = 0 Hz is not positive"):
        rate.figures(CURRENTS, CURRENTS / CHARGE, [1e5, 0, 5e5, 1e6], 2.6e6, 2.6e6, 2.6e-6)


@pytest.mark.parametrize("sizes", [(2, 4), (4, 2)])
def test_held_tail_is_measured_against_the_longest_burst_in_either_order(sizes):
    # the longest burst before the tail holds 4 events, so a tail must hold more than 8
    heads = [2e-6, 5e-6]
    starts = [head + step * SPACING for head, size in zip(heads, sizes) for step in range(size)]
    for tail, held in ((8, False), (9, True)):
        waveform = run_away(wave([head - DELAY for head in heads + [8e-6]], [1.2] * 3), 8.1e-6)
        train = rate.Train(starts + [8e-6 + step * SPACING for step in range(tail)], *waveform, SPACING, LEVEL, DELAY)
        assert rate.held_at(train, len(starts), rate.INTERVALS) == held


def test_train_held_before_the_switch_stays_held_after_it():
    # an unloaded run that a slow recharge held at the spacing, continued at 2.6 uA
    starts = [1e-6, 2e-6] + [2e-6 + step * SPACING for step in range(1, 40)]
    waveform = run_away(wave([1e-6 - DELAY, 2e-6 - DELAY], [1.2, 1.2]), 2.1e-6)
    train = rate.Train(starts, *waveform, SPACING, LEVEL, DELAY)
    found, held = rate.segment_rate(train, 12e-6, loaded=False)
    assert held and found == pytest.approx(1 / SPACING, rel=1e-12, abs=0)


def test_a_long_burst_whose_out_falls_is_not_held():
    # the tail is long enough, but OUT falls back as in any burst of a balanced loop
    starts = [1e-6, 2e-6] + [2e-6 + step * SPACING for step in range(1, 8)]
    time, v_in, _ = run_away(wave([1e-6 - DELAY, 2e-6 - DELAY], [1.2, 1.2]), 2.1e-6)
    falling = np.interp(time, [0.0, 2.1e-6, 1e-3], [1.2, 1.8, 1.0])
    train = rate.Train(starts, time, v_in, falling, SPACING, LEVEL, DELAY)
    assert not rate.held_at(train, 1, rate.INTERVALS)


def test_loaded_run_held_at_the_spacing_reads_the_ceiling():
    starts = [1e-6, 2e-6] + [2e-6 + step * SPACING for step in range(1, 8)]
    waveform = run_away(wave([1e-6 - DELAY, 2e-6 - DELAY], [1.2, 1.2]), 2.1e-6)
    train = rate.Train(starts, *waveform, SPACING, LEVEL, DELAY)
    assert loaded(train) == pytest.approx(1 / SPACING, rel=1e-12, abs=0)


def test_train_held_from_its_first_event_reads_the_ceiling():
    # the injector falls behind from the start: OUT dips once, then runs away to the rail
    starts = [1e-6 + step * SPACING for step in range(12)]
    time = np.array([0.0, 0.95e-6, 1.55e-6, 2e-6, 4e-6, 1e-3])
    out = np.array([1.2, LEVEL + 0.01, LEVEL - 0.003, LEVEL + 0.05, 3.3, 3.3])
    train = rate.Train(starts, time, np.full(6, 1.2), out, SPACING, LEVEL, DELAY)
    assert rate.held_at(train, 0, rate.INTERVALS)
    assert loaded(train) == pytest.approx(1 / SPACING, rel=1e-12, abs=0)
