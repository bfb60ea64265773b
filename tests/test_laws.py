import math
import os

import numpy as np
import pytest

from aalvane import laws

DOC = os.path.join(os.path.dirname(__file__), os.pardir, "doc", "laws.rst")


# reset counting and its reset-time correction

def test_reset_time_error_and_its_correction_at_6_ns():
    current, cf, vcm, vth, window, reset = 10e-6, 1e-12, 1.2, 1.7, 0.1, 6e-9

    # 50 ns of ramp and 6 ns of reset per cycle
    cycle = cf * (vth - vcm) / current + reset
    assert cycle == pytest.approx(56e-9, rel=1e-9, abs=0)
    count = math.floor(window / cycle)
    assert count == 1785714

    plain = laws.RESET_COUNTING(N=count, Cf=cf, Vth=vth, Vcm=vcm, T=window)
    assert plain == pytest.approx(1785714 * 1e-12 * 0.5 / 0.1, rel=1e-9, abs=0)
    assert 100 * (plain / current - 1) == pytest.approx(-100 * 6 / 56, abs=1e-3)
    assert 100 * (plain / current - 1) == pytest.approx(-10.71, abs=0.01)

    # one count moves the corrected figure by T/(N·(T − N·Trst)) of itself
    corrected = laws.RESET_CORRECTED(N=count, Cf=cf, Vth=vth, Vcm=vcm, T=window, Trst=reset)
    one_count = window / (count * (window - count * reset))
    assert one_count == pytest.approx(1 / count * 0.1 / (0.1 - 1785714 * 6e-9), rel=1e-9, abs=0)
    assert abs(corrected / current - 1) < one_count


def test_reset_time_error_from_1_to_10_ns():
    current, cf, vcm, vth, window = 10e-6, 1e-12, 1.2, 1.7, 0.1
    reset = np.arange(1, 11) * 1e-9
    ramp = cf * (vth - vcm) / current
    counts = np.floor(window / (ramp + reset))

    plain = laws.RESET_COUNTING(N=counts, Cf=cf, Vth=vth, Vcm=vcm, T=window)
    corrected = laws.RESET_CORRECTED(N=counts, Cf=cf, Vth=vth, Vcm=vcm, T=window, Trst=reset)
    assert plain.shape == corrected.shape == (10,)

    expected = -reset / (ramp + reset)
    assert np.all(np.abs(plain / current - 1 - expected) < 1 / counts)
    one_count = window / (counts * (window - counts * reset))
    assert np.all(np.abs(corrected / current - 1) < one_count)

    # 10 ns against 50 ns of ramp
    assert 100 * (plain[-1] / current - 1) == pytest.approx(-100 * 10 / 60, abs=1e-3)
    assert 100 * (plain[0] / current - 1) == pytest.approx(-100 * 1 / 51, abs=1e-3)


def test_reset_counting_solved_for_the_window():
    # 1000 resets of 0.5 pC at 10 µA take 50 µs, and 6 µs more with 6 ns each
    values = dict(I=10e-6, N=1000, Cf=1e-12, Vth=1.7, Vcm=1.2)
    assert laws.RESET_COUNTING.solve("T", **values) == pytest.approx(1000 * 0.5e-12 / 10e-6, rel=1e-9, abs=0)
    assert laws.RESET_CORRECTED.solve("T", Trst=6e-9, **values) == pytest.approx(50e-6 + 1000 * 6e-9, rel=1e-9, abs=0)


# paper's worked cases

def test_reset_duration_of_five_time_constants():
    # 1.2 kΩ · 1 pF · ln(e^5) = 1.2 ns · 5
    assert laws.RESET_DURATION(Ron=1.2e3, Cf=1e-12, Vinit=1.0, Vt=math.exp(-5)) == pytest.approx(6.0e-9, rel=1e-9, abs=0)
    assert laws.RESET_DURATION.solve("Ron", t=6e-9, Cf=1e-12, Vinit=1.0, Vt=math.exp(-5)) == pytest.approx(1.2e3, rel=1e-9, abs=0)
    assert laws.RESET_DURATION.solve("Vt", t=6e-9, Ron=1.2e3, Cf=1e-12, Vinit=1.0) == pytest.approx(math.exp(-5), rel=1e-9, abs=0)


def test_direct_slope_of_5_ua_over_100_mv():
    # 1 pF · 0.1 V / 5 µA
    values = dict(Cf=1e-12, Vth1=1.3, Vth2=1.4, t1=0.0)
    assert laws.DIRECT_SLOPE.solve("t2", I=5e-6, **values) == pytest.approx(1e-12 * 0.1 / 5e-6, rel=1e-9, abs=0)
    assert laws.DIRECT_SLOPE.solve("t2", I=5e-6, **values) == pytest.approx(20e-9, rel=1e-9, abs=0)
    assert laws.DIRECT_SLOPE(t2=20e-9, **values) == pytest.approx(5e-6, rel=1e-9, abs=0)


def test_hysteresis_points_and_the_divided_threshold_difference():
    resistors = dict(R1=20e3, R2=3e3)
    upper = laws.HYSTERESIS_UPPER(Vth=1.5, Vsatp=3.3, **resistors)
    lower = laws.HYSTERESIS_LOWER(Vth=1.5, Vsatn=0.0, **resistors)
    assert upper == pytest.approx(1.5 + 1.8 * 3 / 23, rel=1e-12, abs=0)
    assert lower == pytest.approx(1.5 - 1.5 * 3 / 23, rel=1e-12, abs=0)
    assert upper == pytest.approx(1.73478, abs=1e-5)
    assert lower == pytest.approx(1.30435, abs=1e-5)

    difference = laws.THRESHOLD_DIFFERENCE(Vth1=1.3, Vth2=1.4, **resistors)
    assert difference == pytest.approx(0.1 * 20 / 23, rel=1e-9, abs=0)
    assert difference == pytest.approx(86.96e-3, abs=1e-5)


def test_least_measurable_current_at_1_pa_of_leakage():
    values = dict(Cf=1e-12, dV=0.1, Ileak=1e-12)

    # 1 pF · 0.1 V · 1 aA / (1 pA · (1 pA + 1 aA)), and without the 1 aA in the bracket
    assert laws.LEAST_CURRENT(Imin=1e-18, **values) == pytest.approx(1e-31 / (1e-12 * (1e-12 + 1e-18)), rel=1e-12, abs=0)
    assert laws.LEAST_CURRENT(Imin=1e-18, **values) == pytest.approx(100e-9, rel=1e-5, abs=0)
    assert laws.LEAST_CURRENT_APPROX(Imin=1e-18, **values) == pytest.approx(100e-9, rel=1e-12, abs=0)

    # 100 ns · (1 pA)² / (1 pF · 0.1 V − 100 ns · 1 pA)
    assert laws.LEAST_CURRENT.solve("Imin", dt=100e-9, **values) == pytest.approx(1e-7 * 1e-24 / (1e-13 - 1e-19), rel=1e-9, abs=0)
    assert laws.LEAST_CURRENT_APPROX.solve("Imin", dt=100e-9, **values) == pytest.approx(1e-18, rel=1e-12, abs=0)


def test_least_current_keeps_the_positive_leakage_root():
    roots, _ = laws.LEAST_CURRENT.roots("Ileak")
    assert len(roots) == 2
    leakage = laws.LEAST_CURRENT.solve("Ileak", dt=1e-31 / (1e-12 * (1e-12 + 1e-18)), Cf=1e-12, dV=0.1, Imin=1e-18)
    assert leakage == pytest.approx(1e-12, rel=1e-9, abs=0)


def test_comparator_overshoot_at_15_ua():
    # 15 µA · 50 ns / 1 pF
    assert laws.OVERSHOOT(I=15e-6, Td=50e-9, Cf=1e-12) == pytest.approx(15e-6 * 50e-9 / 1e-12, rel=1e-12, abs=0)
    assert laws.OVERSHOOT(I=15e-6, Td=50e-9, Cf=1e-12) == pytest.approx(0.75, rel=1e-9, abs=0)


def test_charge_balance_with_offset_of_either_sign():
    values = dict(N=1000, Cref=1e-12, Vref=1.0, T=1e-3)

    # 1000 · 1 pF · (1 V ∓ 2 mV) / 1 ms
    assert laws.CHARGE_BALANCE_OFFSET(Vos=2e-3, **values) == pytest.approx(1000 * 1e-12 * 0.998 / 1e-3, rel=1e-12, abs=0)
    assert laws.CHARGE_BALANCE_OFFSET(Vos=-2e-3, **values) == pytest.approx(1000 * 1e-12 * 1.002 / 1e-3, rel=1e-12, abs=0)
    assert laws.CHARGE_BALANCE_OFFSET(Vos=2e-3, **values) == pytest.approx(0.998e-6, rel=1e-9, abs=0)
    assert laws.CHARGE_BALANCE_OFFSET(Vos=-2e-3, **values) == pytest.approx(1.002e-6, rel=1e-9, abs=0)

    assert laws.CHARGE_BALANCE_OFFSET.solve("Vos", I=0.998e-6, **values) == pytest.approx(2e-3, rel=1e-6, abs=0)
    assert laws.CHARGE_BALANCE_OFFSET.solve("Vos", I=1.002e-6, **values) == pytest.approx(-2e-3, rel=1e-6, abs=0)

    qref = laws.REFERENCE_CHARGE(Cref=1e-12, Vref=1.0)
    assert qref == pytest.approx(1e-12, rel=1e-12, abs=0)
    assert laws.CHARGE_BALANCE(N=1000, Qref=qref, T=1e-3) == pytest.approx(1e-6, rel=1e-12, abs=0)


def test_charge_balance_ceiling_as_printed():
    # 1 V / (5 · (600 Ω + 600 Ω))
    ceiling = laws.CEILING_CURRENT(Vref=1.0, Ron1=600.0, Ron2=600.0)
    assert ceiling == pytest.approx(1 / (5 * 1200), rel=1e-12, abs=0)
    assert ceiling == pytest.approx(166.7e-6, abs=0.05e-6)

    # the paper prints 2.6 µA, which its eq. 16 does not give with these switches
    print(f"charge-balance ceiling: ours {ceiling * 1e6:.1f} µA, paper 2.6 µA")


# plan laws at the nominal values

def test_loop_time_constants():
    # (2·4 + 2·0.47 + 4·0.47) pF² / (300 µS · 4 pF)
    tau0 = laws.LOOP_TIME_CONSTANT(CL=2e-12, Cf=4e-12, Cin=0.47e-12, gm1=300e-6)
    assert tau0 == pytest.approx((2 * 4 + 2 * 0.47 + 4 * 0.47) * 1e-24 / (300e-6 * 4e-12), rel=1e-12, abs=0)
    assert tau0 == pytest.approx(9e-9, abs=0.05e-9)

    # the input load joins Cin
    beam = laws.loaded_time_constant(CL=2e-12, Cf=4e-12, Cin=0.47e-12, Cload=1e-9, gm1=300e-6)
    area = laws.loaded_time_constant(CL=2e-12, Cf=4e-12, Cin=0.47e-12, Cload=100e-12, gm1=300e-6)
    assert beam == pytest.approx((2 * 4 + 2 * 1000.47 + 4 * 1000.47) * 1e-24 / 1.2e-15, rel=1e-9, abs=0)
    assert area == pytest.approx((2 * 4 + 2 * 100.47 + 4 * 100.47) * 1e-24 / 1.2e-15, rel=1e-9, abs=0)
    assert beam == pytest.approx(5.0e-6, abs=0.05e-6)
    assert area == pytest.approx(0.51e-6, abs=0.005e-6)


def test_dump_step_of_the_beam_loss_channel():
    # 1 pC · 1.5 / 40 µA + 5 · 9 ns + 7 · 1.3 kΩ · 1 pF = 37.5 + 45 + 9.1 ns
    step = laws.DUMP_STEP(Qref=1e-12, CL=2e-12, Cf=4e-12, Islew=40e-6, tau0=9e-9, Ron=1.3e3, Cref=1e-12)
    assert step == pytest.approx(37.5e-9 + 45e-9 + 9.1e-9, rel=1e-9, abs=0)
    assert step == pytest.approx(91.6e-9, rel=1e-9, abs=0)


def test_threshold_of_both_variants():
    # 1.2 V + Qref/4 pF + 1 µA · 50 ns / 4 pF + 25 mV
    beam = laws.THRESHOLD(Vcm=1.2, Qref=1e-12, Cf=4e-12, Td=50e-9)
    area = laws.THRESHOLD(Vcm=1.2, Qref=200e-15, Cf=4e-12, Td=50e-9)
    assert beam == pytest.approx(1.2 + 0.25 + 0.0125 + 0.025, rel=1e-12, abs=0)
    assert area == pytest.approx(1.2 + 0.05 + 0.0125 + 0.025, rel=1e-12, abs=0)
    assert beam == pytest.approx(1.4875, rel=1e-12, abs=0)
    assert area == pytest.approx(1.2875, rel=1e-12, abs=0)


def test_gm1_rule_and_summing_node_error():
    # 1 µA · (1 + 2/4) / (0.005 · 1 V)
    gm1 = laws.GM1_RULE(CL=2e-12, Cf=4e-12, Vref=1.0)
    assert gm1 == pytest.approx(1e-6 * 1.5 / 0.005, rel=1e-12, abs=0)
    assert gm1 == pytest.approx(300e-6, rel=1e-12, abs=0)

    # at that gm1 the error at 1 µA is the budgeted 0.5 % of Vref
    error = laws.SUMMING_ERROR(I=1e-6, CL=2e-12, Cf=4e-12, gm1=gm1)
    assert error == pytest.approx(1e-6 * 1.5 / 300e-6, rel=1e-12, abs=0)
    assert error == pytest.approx(0.005 * 1.0, rel=1e-9, abs=0)


def test_qref_rule_of_both_variants():
    # 1 pA · 1 s against 1 µA / 2 MHz = 0.5 pC, and 2 fA · 100 s against 1 µA / 10 MHz = 100 fC
    assert laws.qref_rule(Ileast=1e-12, T=1.0, ceiling=2e6) == pytest.approx(1e-12, rel=1e-12, abs=0)
    assert laws.qref_rule(Ileast=2e-15, T=100.0, ceiling=10e6) == pytest.approx(200e-15, rel=1e-12, abs=0)


def test_event_spacing_and_recharge_of_both_variants():
    # beam loss: 91.6 ns of dump and four 10 ns steps within 1 / 2 MHz
    event, spacing = laws.event_spacing(t_dump=91.6e-9, t_step=10e-9, ceiling=2e6)
    assert spacing == pytest.approx(500e-9, rel=1e-12, abs=0)
    assert event == pytest.approx(91.6e-9 + 4 * 10e-9, rel=1e-12, abs=0)
    settle, idle = laws.recharge(Ron=1.3e3, Cref=1e-12, event_time=event, ceiling=2e6)
    assert settle == pytest.approx(7 * 1.3e3 * 1e-12, rel=1e-12, abs=0)
    assert idle == pytest.approx(500e-9 - 131.6e-9, rel=1e-9, abs=0)

    # area monitor: 7.5 + 45 + 1.82 ns of dump and four 5 ns steps within 1 / 10 MHz
    dump = laws.DUMP_STEP(Qref=200e-15, CL=2e-12, Cf=4e-12, Islew=40e-6, tau0=9e-9, Ron=1.3e3, Cref=200e-15)
    assert dump == pytest.approx(7.5e-9 + 45e-9 + 1.82e-9, rel=1e-9, abs=0)
    event, spacing = laws.event_spacing(t_dump=dump, t_step=5e-9, ceiling=10e6)
    assert spacing == pytest.approx(100e-9, rel=1e-12, abs=0)
    assert event == pytest.approx(54.32e-9 + 20e-9, rel=1e-9, abs=0)


# offset sigma of finding R10

def test_offset_sigma_against_hand_calculation():
    values = dict(gm1=308e-6, gm_n=272e-6, gm_m=141e-6, WLp=144e-12, WLn=192e-12, WLm=48e-12)

    # in mV, with 4.5² = 20.25 and 7² = 49 (mV·µm)² over µm²
    hand = math.sqrt(2 * (20.25 / 144 + (272 / 308) ** 2 * 49 / 192 + (141 / 308) ** 2 * 20.25 / 48))
    sigma = laws.OFFSET_SIGMA(**values)
    assert sigma * 1e3 == pytest.approx(hand, rel=1e-12, abs=0)
    assert sigma == pytest.approx(0.925e-3, abs=0.001e-3)

    doubled = dict(values, WLp=288e-12, WLn=384e-12, WLm=96e-12)
    assert laws.OFFSET_SIGMA(**doubled) == pytest.approx(sigma / math.sqrt(2), rel=1e-12, abs=0)

    assert laws.OFFSET_SIGMA.solve("gm1", sigma=sigma, **{k: v for k, v in values.items() if k != "gm1"}) == pytest.approx(308e-6, rel=1e-9, abs=0)


def test_offset_coefficients_in_si():
    assert laws.AP == pytest.approx(4.5e-3 * 1e-6, rel=1e-12, abs=0)
    assert laws.AN == pytest.approx(7e-3 * 1e-6, rel=1e-12, abs=0)


# line fit of finding R1

CURRENTS = [10e-9, 30e-9, 100e-9, 300e-9, 1000e-9]


def hand_fit(currents, rates, weights):
    s = sum(weights)
    si = sum(w * i for w, i in zip(weights, currents))
    sii = sum(w * i * i for w, i in zip(weights, currents))
    sr = sum(w * r for w, r in zip(weights, rates))
    sir = sum(w * i * r for w, i, r in zip(weights, currents, rates))
    det = s * sii - si * si
    intercept = (sr * sii - si * sir) / det
    slope = (s * sir - si * sr) / det
    worst = max(abs(r - intercept - slope * i) / (intercept + slope * i) for i, r in zip(currents, rates))
    return 100 * worst, intercept, slope


def test_relative_line_fit_against_the_unweighted_fit():
    qref = 1e-12
    rates = [i / (qref * (1 - 0.005 * i / 1e-6)) for i in CURRENTS]

    # normal equations with weights 1/rate² and with weights 1
    relative = hand_fit(CURRENTS, rates, [1 / r ** 2 for r in rates])
    plain = hand_fit(CURRENTS, rates, [1.0] * 5)

    fit = laws.line_fit(CURRENTS, rates)
    unweighted = laws.line_fit(CURRENTS, rates, weighted=False)
    assert fit.worst_pct == pytest.approx(relative[0], abs=1e-9)
    assert fit.intercept == pytest.approx(relative[1], rel=1e-6, abs=0)
    assert fit.slope == pytest.approx(relative[2], rel=1e-9, abs=0)
    assert unweighted.worst_pct == pytest.approx(plain[0], abs=1e-9)

    # the relative fit reads the curvature at 1 µA, the plain one as an intercept error at 10 nA
    assert fit.worst_pct == pytest.approx(0.2798, abs=0.005)
    assert unweighted.worst_pct == pytest.approx(3.5359, abs=0.005)
    assert np.argmax(np.abs(fit.deviation_pct)) == 4
    assert np.argmax(np.abs(unweighted.deviation_pct)) == 0

    # The quoted 3.51 % comes from the first-order curvature (1 + 0.005·I/1 µA). The exact
    # form above reads 3.536 %, 0.02 points more, and both read 0.28 % with relative weights.
    first_order = [i / qref * (1 + 0.005 * i / 1e-6) for i in CURRENTS]
    assert laws.line_fit(CURRENTS, first_order, weighted=False).worst_pct == pytest.approx(3.51, abs=0.005)
    assert laws.line_fit(CURRENTS, first_order).worst_pct == pytest.approx(0.28, abs=0.005)


def test_charge_per_event_grows_with_the_current():
    # e = 1 µA·(1 + 2 pF/4 pF)/300 µS = 5 mV, so 1 pF moves 1 V + 5 mV − Vos at 1 µA
    circuit = dict(Cref=1e-12, Vref=1.0, Vos=1e-3, CL=2e-12, Cf=4e-12, gm1=300e-6)
    assert laws.event_charge(1e-6, **circuit) == pytest.approx(1e-12 * (1.0 + 5e-3 - 1e-3), rel=1e-12, abs=0)
    assert laws.event_charge(1e-6, **circuit) > laws.event_charge(100e-9, **circuit)

    # the rate is I/Q up to the ceiling and held there above it
    rates = laws.count_rate(np.array([1e-6, 2.6e-6]), ceiling=2e6, **circuit)
    assert rates[0] == pytest.approx(1e-6 / laws.event_charge(1e-6, **circuit), rel=1e-12)
    assert rates[1] == 2e6


def test_a_straight_line_reads_zero():
    rates = [2e3 + 1e12 * i for i in CURRENTS]
    assert laws.line_fit(CURRENTS, rates).worst_pct == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("currents, rates, words", [
    (CURRENTS, [1e4, 3e4, 0.0, 3e5, 1e6], "rate"),
    (CURRENTS, [1e4, 3e4, -1e5, 3e5, 1e6], "rate"),
    (CURRENTS, [1e4, 3e4, 1e5, 3e5], "4 rates"),
    (CURRENTS[:2], [1e4, 3e4], "2 points"),
    ([10e-9, -30e-9, 100e-9], [1e4, 3e4, 1e5], "I"),
    (CURRENTS, [1e4, 3e4, float("nan"), 3e5, 1e6], "rate"),
])
def test_line_fit_refuses(currents, rates, words):
    with pytest.raises(laws.LawError, match=words):
        laws.line_fit(currents, rates)


# limits

def test_window_no_longer_than_the_reset_time_is_refused():
    values = dict(N=1000, Cf=1e-12, Vth=1.7, Vcm=1.2, Trst=1e-8)
    for window in (1000 * 1e-8, 1000 * 1e-8 * (1 - 1e-6)):
        with pytest.raises(laws.LawError, match=r"T = .* must be greater than N·Trst"):
            laws.RESET_CORRECTED(T=window, **values)
    assert laws.RESET_CORRECTED(T=1000 * 1e-8 * (1 + 1e-6), **values) > 0


def test_solved_reset_time_is_checked_too():
    # 1000 resets of 0.5 pC in 10 µs leave no time for a reset at 1 fA
    with pytest.raises(laws.LawError, match="solved for Trst"):
        laws.RESET_CORRECTED.solve("Trst", I=1e-15, N=1000, Cf=1e-12, Vth=1.7, Vcm=1.2, T=1e-5)


SAMPLES = {
    "RESET_COUNTING": dict(N=1000, Cf=1e-12, Vth=1.7, Vcm=1.2, T=1e-3),
    "RESET_CORRECTED": dict(N=1000, Cf=1e-12, Vth=1.7, Vcm=1.2, T=1e-3, Trst=6e-9),
    "RESET_DURATION": dict(Ron=1.2e3, Cf=1e-12, Vinit=1.0, Vt=0.01),
    "DIRECT_SLOPE": dict(Cf=1e-12, Vth1=1.3, Vth2=1.4, t1=5e-9, t2=25e-9),
    "CHARGE_BALANCE": dict(N=5000, Qref=1e-12, T=1e-2),
    "REFERENCE_CHARGE": dict(Cref=200e-15, Vref=1.0),
    "CHARGE_BALANCE_OFFSET": dict(N=1000, Cref=1e-12, Vref=1.0, Vos=-2e-3, T=1e-3),
    "HYSTERESIS_UPPER": dict(Vth=1.5, Vsatp=3.3, R1=20e3, R2=3e3),
    "HYSTERESIS_LOWER": dict(Vth=1.5, Vsatn=-0.5, R1=20e3, R2=3e3),
    "THRESHOLD_DIFFERENCE": dict(Vth1=1.3, Vth2=1.4, R1=20e3, R2=3e3),
    "LEAST_CURRENT": dict(Cf=1e-12, dV=0.1, Imin=1e-15, Ileak=1e-12),
    "LEAST_CURRENT_APPROX": dict(Cf=1e-12, dV=0.1, Imin=1e-15, Ileak=1e-12),
    "OVERSHOOT": dict(I=15e-6, Td=50e-9, Cf=1e-12),
    "CEILING_CURRENT": dict(Vref=1.0, Ron1=600.0, Ron2=800.0),
    "QREF_RULE": dict(Ileast=1e-12, T=1.0, ceiling=2e6),
    "SUMMING_ERROR": dict(I=1e-6, CL=2e-12, Cf=4e-12, gm1=300e-6),
    "EVENT_CHARGE": dict(Cref=1e-12, Vref=1.0, Vos=1e-3, e=5e-3),
    "GM1_RULE": dict(CL=2e-12, Cf=4e-12, Vref=1.0),
    "LOOP_TIME_CONSTANT": dict(CL=2e-12, Cf=4e-12, Cin=0.47e-12, gm1=300e-6),
    "DUMP_STEP": dict(Qref=1e-12, CL=2e-12, Cf=4e-12, Islew=40e-6, tau0=9e-9, Ron=1.3e3, Cref=1e-12),
    "THRESHOLD": dict(Vcm=1.2, Qref=1e-12, Cf=4e-12, Td=50e-9),
    "RECHARGE_SHORTFALL": dict(t=832e-9, Ron=143e3, Cref=1e-12),
    "OFFSET_SIGMA": dict(gm1=308e-6, gm_n=272e-6, gm_m=141e-6, WLp=144e-12, WLn=192e-12, WLm=48e-12),
}

NAMES = {name: value for name, value in vars(laws).items() if isinstance(value, laws.Law)}


def test_every_law_has_a_sample():
    assert set(SAMPLES) == set(NAMES)
    assert set(NAMES.values()) == set(laws.LAWS)


CURRENT_INPUTS = [
    (name, symbol)
    for name, law in sorted(NAMES.items())
    for symbol in law.symbols + law.parameters
    if laws.SYMBOLS[symbol][0] == "A" and symbol in SAMPLES[name]
]


@pytest.mark.parametrize("name, symbol", CURRENT_INPUTS)
@pytest.mark.parametrize("current", [-1e-15, 0.0])
def test_current_that_is_not_positive_is_refused(name, symbol, current):
    law = NAMES[name]
    with pytest.raises(laws.LawError, match=rf"{symbol} = .* must be positive"):
        law(**dict(SAMPLES[name], **{symbol: current}))


@pytest.mark.parametrize("name, unknown", [("RESET_CORRECTED", "T"), ("OVERSHOOT", "Td"), ("DIRECT_SLOPE", "t2")])
@pytest.mark.parametrize("current", [-1e-15, 0.0])
def test_current_given_to_a_solver_is_refused(name, unknown, current):
    law = NAMES[name]
    values = dict(SAMPLES[name], **{law.target: law(**SAMPLES[name])})
    del values[unknown]
    values["I"] = current
    with pytest.raises(laws.LawError, match=r"I = .* must be positive"):
        law.solve(unknown, **values)
    values["I"] = 1e-15
    assert law.solve(unknown, **values) > 0


@pytest.mark.parametrize("law, values", [
    (laws.DIRECT_SLOPE, dict(Cf=1e-12, t1=0.0, t2=20e-9)),
    (laws.THRESHOLD_DIFFERENCE, dict(R1=20e3, R2=3e3)),
])
def test_threshold_pair_must_rise(law, values):
    for vth2 in (1.3, 1.3 - 1e-6):
        with pytest.raises(laws.LawError, match=r"Vth2 = .* must be greater than Vth1"):
            law(Vth1=1.3, Vth2=vth2, **values)
    assert law(Vth1=1.3, Vth2=1.3 + 1e-6, **values) > 0


def test_reset_duration_needs_a_falling_voltage():
    for vinit in (0.5, 0.5 * (1 - 1e-6)):
        with pytest.raises(laws.LawError, match=r"Vinit = .* must be greater than Vt"):
            laws.RESET_DURATION(Ron=1.2e3, Cf=1e-12, Vinit=vinit, Vt=0.5)
    assert laws.RESET_DURATION(Ron=1.2e3, Cf=1e-12, Vinit=0.5 * (1 + 1e-6), Vt=0.5) > 0


def test_qref_rule_refuses_a_range_that_no_qref_serves():
    # 1 µA / 2 MHz = 0.5 pC
    with pytest.raises(laws.LawError) as caught:
        laws.qref_rule(Ileast=0.5e-12 * (1 - 1e-6), T=1.0, ceiling=2e6)
    message = str(caught.value)
    for word in ("Qref", "Ileast·T = 5e-13 C", "ceiling = 5e-13 C"):
        assert word in message
    assert laws.qref_rule(Ileast=0.5e-12, T=1.0, ceiling=2e6) == pytest.approx(0.5e-12, rel=1e-12, abs=0)
    assert laws.qref_rule(Ileast=0.5e-12 * (1 + 1e-6), T=1.0, ceiling=2e6) > 0.5e-12


def test_event_that_does_not_fit_the_spacing_is_refused():
    # 460 ns of dump and four 10 ns steps fill 1 / 2 MHz exactly
    with pytest.raises(laws.LawError, match=r"ceiling = 2e\+06 Hz"):
        laws.event_spacing(t_dump=460e-9 * (1 + 1e-6), t_step=10e-9, ceiling=2e6)
    event, spacing = laws.event_spacing(t_dump=460e-9, t_step=10e-9, ceiling=2e6)
    assert event == pytest.approx(spacing, rel=1e-12, abs=0)


def test_recharge_that_outlasts_the_idle_time_is_refused():
    # 400 ns of idle time at 2 MHz after a 100 ns event, and 7 · Ron · 1 pF must fit
    ron = 400e-9 / (7 * 1e-12)
    with pytest.raises(laws.LawError, match=r"Ron·Cref .* ceiling = 2e\+06 Hz"):
        laws.recharge(Ron=ron * (1 + 1e-6), Cref=1e-12, event_time=100e-9, ceiling=2e6)
    settle, idle = laws.recharge(Ron=ron, Cref=1e-12, event_time=100e-9, ceiling=2e6)
    assert settle == pytest.approx(idle, rel=1e-12, abs=0)


def test_least_current_refuses_a_time_that_no_current_gives():
    # 1 pF · 0.1 V / 1 pA = 100 ms is the longest dt that any Imin reaches
    with pytest.raises(laws.LawError, match=r"Cf·dV = .* must be greater than Ileak·dt"):
        laws.LEAST_CURRENT.solve("Imin", dt=0.1, Cf=1e-12, dV=0.1, Ileak=1e-12)
    assert laws.LEAST_CURRENT.solve("Imin", dt=0.1 * (1 - 1e-6), Cf=1e-12, dV=0.1, Ileak=1e-12) > 0


# garbled input

@pytest.mark.parametrize("values, words", [
    (dict(Cf=1e-12, Vth=1.7, Vcm=1.2, T=1e-3, Nn=1000), "no symbol 'Nn'"),
    (dict(Cf=1e-12, Vth=1.7, Vcm=1.2, T=1e-3), "N is missing"),
    (dict(N=1000, Cf="1p", Vth=1.7, Vcm=1.2, T=1e-3), "Cf must be a number"),
    (dict(N=1000, Cf=1e-12, Vth=1.7, Vcm=1.2, T="later"), "T must be a number"),
    (dict(N=1000, Cf=float("nan"), Vth=1.7, Vcm=1.2, T=1e-3), "Cf must be a finite number"),
    (dict(N=1000, Cf=1e-12, Vth=1.7, Vcm=1.2, T=float("inf")), "T must be a finite number"),
    (dict(N=True, Cf=1e-12, Vth=1.7, Vcm=1.2, T=1e-3), "N must be a number"),
    (dict(N=1000, Cf=1e-12, Vth=1.7, Vcm=1.2, T=1e-3, I=1e-6), "I is the unknown"),
])
def test_garbled_input_is_refused(values, words):
    with pytest.raises(laws.LawError, match=words):
        laws.RESET_COUNTING(**values)


def test_unknown_that_is_not_a_symbol_is_refused():
    with pytest.raises(laws.LawError, match="no symbol 'Q'"):
        laws.CHARGE_BALANCE.solve("Q", I=1e-6, N=1000, T=1e-3)
    with pytest.raises(laws.LawError, match="ceiling enters only a limit"):
        laws.QREF_RULE.solve("ceiling", Qref=1e-12, Ileast=1e-12, T=1.0)


def test_error_is_a_value_error():
    assert issubclass(laws.LawError, ValueError)


# root choice

def test_roots_are_kept_only_inside_the_domain():
    law = laws.Law("square", "a law of the test", "Vos = (I - 1)**2")

    # roots 2.5 and -0.5, of which only one is a current
    assert law.solve("I", Vos=2.25) == pytest.approx(2.5, rel=1e-12, abs=0)
    with pytest.raises(laws.LawError, match="ambiguous"):
        law.solve("I", Vos=0.25)
    with pytest.raises(laws.LawError, match="solved for I"):
        law.solve("I", Vos=-1.0)


# every law solved for every symbol

@pytest.mark.parametrize("name", sorted(SAMPLES))
@pytest.mark.parametrize("seed", [0, 1, 2])
def test_every_symbol_round_trips(name, seed):
    law = NAMES[name]
    spread = np.random.default_rng(seed).uniform(-0.02, 0.02, len(SAMPLES[name]))
    values = {symbol: value * (1 + jitter) for (symbol, value), jitter in zip(SAMPLES[name].items(), spread)}
    values[law.target] = law(**values)

    for symbol in law.symbols:
        others = {k: v for k, v in values.items() if k != symbol}
        assert law.solve(symbol, **others) == pytest.approx(values[symbol], rel=1e-9, abs=0), symbol


def test_labels_name_the_source():
    for law in laws.LAWS:
        assert law.label.startswith((laws.PAPER + ", Section", laws.PLAN)), law.name
    assert laws.RESET_CORRECTED.label == "Comparative Analysis of Ultra-Low Current Measurement Topologies, Section V.A, eq. 8"


def test_document_lists_every_law():
    with open(DOC) as handle:
        text = handle.read()
    for name in NAMES:
        assert f"``{name}``" in text, name
    assert "T-switch trade\n--------------" in text
    assert ".. image:: tswitch_trade.png" in text


def test_recharge_shortfall_against_hand_values():
    # 1 pF, settling 7·Ron·Cref = 1 us, dump step 162.6 ns and 5 ns steps: 832.4 ns of recharge
    ron = 1e-6 / (7 * 1e-12)
    evenly = laws.recharge_shortfall(ron, 1e-12, 1e-6, 162.6e-9, 5e-9)
    assert evenly == pytest.approx(np.exp(-832.4e-9 * 7 / 1e-6), rel=1e-9)
    assert evenly == pytest.approx(2.95e-3, rel=1e-2)

    # at the 500 ns ceiling spacing the plate lacks far more
    burst = laws.recharge_shortfall(ron, 1e-12, 500e-9, 162.6e-9, 5e-9)
    assert burst == pytest.approx(0.0976, rel=1e-2)
    assert burst > evenly


def test_recharge_shortfall_refuses_an_overlap():
    with pytest.raises(laws.LawError, match="before this one ends"):
        laws.recharge_shortfall(1e3, 1e-12, 160e-9, 162.6e-9, 5e-9)
