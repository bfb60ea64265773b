Sizing laws
===========

The sizing tool takes every size of the block from a small set of laws in ``aalvane.laws``.
Each law is a sympy equation over named symbols in SI units (A, C, F, V, s, Ω, S), with a
numpy function made from it and a label that gives its source. The counting laws and the
limits of the range come from "Comparative Analysis of Ultra-Low Current Measurement
Topologies With Implementation in 130 nm Technology", and the laws that the paper leaves to
the designer are sizing rules of our own.

A law can be solved for any one of its symbols. For example,
``laws.RESET_CORRECTED.solve("T", I=10e-6, N=1000, Cf=1e-12, Vth=1.7, Vcm=1.2, Trst=6e-9)``
gives the window in seconds, and calling the law with the other symbols, as in
``laws.OVERSHOOT(I=15e-6, Td=50e-9, Cf=1e-12)``, solves for the symbol on its left. Sympy
solves each law once per unknown and the result is kept. Where it finds several roots, only
the real ones inside the law's domain are kept, and exactly one must be left. Arrays can be
given in place of numbers, so a sweep is one call.

In the table, "ours" is the figure that tests/test_laws.py computes and asserts. Where the
paper prints no number for a case, the case is our own, and the nominal value of the plan
(Aalvane architecture, Nominal values) stands beside a sizing rule instead.

.. list-table::
   :header-rows: 1
   :widths: 20 18 27 35

   * - Name in the module
     - Source
     - Form
     - Worked case, paper and ours
   * - ``RESET_COUNTING``
     - Section II.A, eq. 1
     - I = N·Cf·(Vth − Vcm)/T
     - 10 µA, 1 pF, 0.5 V and 100 ms with 6 ns of reset, so N = 1785714. The paper plots
       the error in Fig. 8 without printing it. Ours is −10.71 % (that is −6/56), and
       −16.67 % with 10 ns of reset.
   * - ``RESET_CORRECTED``
     - Section V.A, eq. 8
     - I = N·Cf·(Vth − Vcm)/(T − N·Trst)
     - The same case. The paper shows a residual from the quantisation of N only. Ours is
       −1.8·10⁻⁷, within the 6.3·10⁻⁷ that one count is worth, and within one count at
       every reset time from 1 ns to 10 ns.
   * - ``RESET_DURATION``
     - Section V.A, eq. 7
     - t = Ron·Cf·ln(Vinit/Vt)
     - 1.2 kΩ and 1 pF. Paper "around 6 ns". Ours 6.0 ns with Vinit/Vt = e⁵.
   * - ``DIRECT_SLOPE``
     - Section II.B, eq. 2
     - I = Cf·(Vth2 − Vth1)/(t2 − t1)
     - 5 µA over 0.1 V on 1 pF (Section VI.B.2). Paper 20 ns, ours 20 ns.
   * - ``CHARGE_BALANCE``
     - Section II.C, eq. 3
     - I = N·Qref/T
     - None in the paper. Ours 1 µA for 1000 counts of 1 pC in 1 ms.
   * - ``REFERENCE_CHARGE``
     - Section IV, eq. 6
     - Qref = Cref·Vref
     - None in the paper. Ours 1 pC for 1 pF at 1 V.
   * - ``CHARGE_BALANCE_OFFSET``
     - Section V.D, eq. 11
     - I = N·Cref·(Vref − Vos)/T
     - None in the paper. Ours 0.998 µA with Vos = +2 mV and 1.002 µA with −2 mV, for 1000
       counts of 1 pF at 1 V in 1 ms.
   * - ``HYSTERESIS_UPPER``
     - Section IV, eq. 4
     - UTP = Vth + (Vsatp − Vth)·R2/(R1 + R2)
     - The paper gives R1 = 20 kΩ and R2 = 3 kΩ but no threshold. Ours 1.7348 V with
       Vth = 1.5 V and Vsatp = 3.3 V.
   * - ``HYSTERESIS_LOWER``
     - Section IV, eq. 5
     - LTP = Vth + (Vsatn − Vth)·R2/(R1 + R2)
     - The same resistors. Ours 1.3043 V with Vth = 1.5 V and Vsatn = 0 V.
   * - ``THRESHOLD_DIFFERENCE``
     - Section V.E, eq. 12
     - dV = (Vth2 − Vth1)·R1/(R1 + R2)
     - None in the paper. Ours 86.96 mV for 0.1 V through 20 kΩ and 3 kΩ.
   * - ``LEAST_CURRENT``
     - Section VI.A, eq. 13
     - dt = Cf·dV·Imin/(Ileak·(Ileak + Imin))
     - 1 pA of leakage, 1 pF, 0.1 V and 1 aA. Paper 100 ns. Ours 99.9999 ns, and
       1.000001 aA when solved for Imin at 100 ns.
   * - ``LEAST_CURRENT_APPROX``
     - Section VI.A, eq. 14
     - dt = Cf·dV·Imin/Ileak²
     - The same case. Paper 100 ns, ours 100 ns.
   * - ``OVERSHOOT``
     - Section VI.B.1
     - dV = I·Td/Cf
     - 15 µA and 50 ns on 1 pF. The paper says only that the output then nears saturation
       on 3.3 V. Ours 0.75 V.
   * - ``CEILING_CURRENT``
     - Section VI.B.3, eq. 16
     - Imax = Vref/(5·(Ron1 + Ron2))
     - 1 V. Paper 2.6 µA from simulated on resistances that it does not give. Ours
       166.7 µA with the 600 Ω per switch of Section V.A. The two are not compared.
   * - ``QREF_RULE``, ``qref_rule``
     - own sizing rule
     - Qref = Ileast·T, refused when Ileast·T < Ilin/ceiling
     - Plan 1 pC (1 pA, 1 s, 2 MHz) and 200 fC (2 fA, 100 s, 10 MHz). Ours the same.
   * - ``SUMMING_ERROR``
     - own sizing rule
     - e = I·(1 + CL/Cf)/gm1
     - Ours 5 mV at 1 µA with CL = 2 pF, Cf = 4 pF and gm1 = 300 µS, so 0.5 % of Vref.
   * - ``EVENT_CHARGE``, ``event_charge``, ``count_rate``
     - Section V.D, eq. 11, with the ramp error
     - Q = Cref·(Vref − Vos + e), rate = I/Q held at the ceiling
     - 1 pF, Vos = 1 mV and e = 5 mV at 1 µA give 1.004 pC. IN sits e below VCM + Vos while
       OUT ramps up, so the charge per event grows with the current.
   * - ``GM1_RULE``
     - own sizing rule
     - gm1 = Ilin·(1 + CL/Cf)/(budget·Vref)
     - CL/Cf = 0.5 and Vref = 1 V. Plan 300 µS, ours 300 µS.
   * - ``LOOP_TIME_CONSTANT``, ``loaded_time_constant``
     - own sizing rule
     - tau = (CL·Cf + CL·Cin + Cf·Cin)/(gm1·Cf), with the input load added to Cin for τload
     - CL = 2 pF, Cf = 4 pF, gm1 = 300 µS and Cin = 0.47 pF. Plan 9 ns, 5.0 µs with 1 nF
       and 0.51 µs with 100 pF. Ours 9.02 ns, 5.01 µs and 0.509 µs.
   * - ``DUMP_STEP``
     - design-review finding R3
     - t_dump = Qref·(1 + CL/Cf)/Islew + 5·tau0 + 7·Ron·Cref
     - Islew = 40 µA, τ0 = 9 ns and Ron = 1.3 kΩ. Plan about 95 ns and 55 ns. Ours
       91.6 ns for 1 pC on 1 pF and 54.3 ns for 200 fC on 200 fF.
   * - ``THRESHOLD``
     - design-review finding R9
     - Vth = Vcm + Qref/Cf + Ilin·Td/Cf + margin
     - Cf = 4 pF and Td = 50 ns. Plan 1.49 V and 1.29 V. Ours 1.4875 V for 1 pC and
       1.2875 V for 200 fC.
   * - ``event_spacing``
     - own sizing rule
     - t_dump + 4·t_step ≤ 1/ceiling
     - Plan about 135 ns in a 500 ns spacing and about 75 ns in 100 ns. Ours 131.6 ns with
       10 ns steps at 2 MHz and 74.3 ns with 5 ns steps at 10 MHz.
   * - ``recharge``
     - own sizing rule
     - 7·Ron·Cref ≤ 1/ceiling − event time
     - None in the plan. Ours 9.1 ns for 1.3 kΩ and 1 pF within 368.4 ns of idle time at
       2 MHz.
   * - ``RECHARGE_SHORTFALL``, ``recharge_shortfall``
     - design-review finding R4
     - shortfall = exp(−t/(Ron·Cref)), t = spacing − t_step − t_dump
     - The part of Vref that the bottom plate lacks at the next dump step. A recharge switch
       whose 7·Ron·Cref equals the 1 µA period of 1 µs on 1 pF, with t_dump = 162.6 ns and
       5 ns steps, lacks 0.29 % with the events 1 µs apart and 9.8 % at the 500 ns ceiling
       spacing.
   * - ``OFFSET_SIGMA``
     - design-review finding R10
     - sigma = √(2·(Ap²/WLp + (gm_n/gm1)²·An²/WLn + (gm_m/gm1)²·Ap²/WLm))
     - gm1 = 308 µS, gm_n = 272 µS, gm_m = 141 µS, WLp = 144 µm², WLn = 192 µm² and
       WLm = 48 µm². Plan 0.93 mV, ours 0.925 mV.
   * - ``line_fit``
     - design-review finding R1
     - rate = a + b·I with each residual divided by its rate, worst \|rate − line\|/line
     - 10 nA to 1 µA with rate = I/(Qref·(1 − 0.005·I/1 µA)). Plan 0.28 % weighted and
       3.51 % unweighted. Ours 0.280 % and 3.536 %.

The named constants are Ilin = 1 µA (the linearity end of the specification), budget = 0.005
(the curvature allowed there), margin = 25 mV, and the kit's per-device mismatch
coefficients Ap = 4.5 mV·µm and An = 7 mV·µm, held as ``AP`` and ``AN`` in V·m.

The plan's 3.51 % is what the same fit reads when the curvature is taken to first order,
rate = (I/Qref)·(1 + 0.005·I/1 µA). The test computes that form too and gets 3.514 %. With
the exact form the unweighted fit reads 3.536 %, and the relative fit reads 0.28 % with
either. The relative fit puts its worst point at 1 µA, where the curvature is, while the
unweighted fit shows it as an intercept error at 10 nA.

The ceiling of Section VI.B.3 is kept as printed. Its 2.6 µA cannot be recomputed from
eq. 16 because the paper does not give the on resistances behind it, and with the switches
of Section V.A the same form gives 166.7 µA. The test asserts our figure and prints it
beside the paper's.

Limits
------

Every symbol has a sign. Most must be positive, CL and Cin may be zero, and Vos, e, t1, t2,
UTP, LTP, Vsatp and Vsatn may have either sign. Every current (I, Imin, Ileak, Imax, Islew,
Ileast) must be positive, so a current of 0 or −1 fA is refused wherever it is given.

Some laws also carry limits between their symbols. The window must exceed N·Trst in the
reset-time correction, Vth must exceed Vcm in reset counting, Vinit must exceed Vt in the
reset duration, and Vth2 must exceed Vth1 in the direct slope and the threshold difference.
In the least measurable current, dt·Ileak must stay below Cf·dV, because no Imin gives a
longer dt. The Qref rule refuses a request with Ileast·T below 1 µA/ceiling, because no Qref
then fits between the two bounds. An event longer than 1/ceiling is refused with the
ceiling named, and so is a recharge of 7·Ron·Cref that outlasts the idle time.

The limits are checked on the inputs and again on the solved value, so solving the
corrected law for Trst at too small a current is refused as well. A refusal raises
``laws.LawError`` (a ValueError) with a message that names the symbol and its value, for
example ``reset-time correction: T = 1e-05 s must be greater than N·Trst = 1e-05 s``.
Equal sides count as equal within one part in 10¹², so a value that meets a non-strict limit
exactly is not refused because of rounding.

T-switch trade
--------------

Every switch on the summing node is a T-switch of two HV devices in series with a tie from
their middle node to VCM. Its series devices must pass Cref's charge within a step, so their
on-resistance has an upper bound, and the inner device's diffusion on IN leaks into the
summing node for the whole count window. aalvane.tswitch sweeps both HV devices over
W = 1, 2, 4, 8 and 16 µm and L = 0.45, 0.5, 0.75, 1 and 2 µm (one finger) and fits the trade
between the two.

The sweep takes the on-resistance with 10 mV across a device whose source sits at VCM and
whose gate is driven to the other rail, so an NMOS sees Vgs = 3.3 V − VCM and a PMOS
Vsg = VCM. It is taken at every process corner at 85 °C, and ss is the worst corner for every
geometry of both devices. The off current is taken at three biases, each at the five process
corners at 27 °C and at 85 °C with gmin at 1e-18 S:

.. list-table::
   :header-rows: 1
   :widths: 15 50 35

   * - Kind
     - Bias
     - Where it matters
   * - paper
     - \|Vds\| = 0.1 V, gate, source and bulk at the rail
     - the characterisation bias of Comparative Analysis of Ultra-Low Current Measurement
       Topologies, Section III
   * - inner
     - drain and source at VCM, gate off, current into one diffusion
     - the inner device, whose far side the tie holds at VCM
   * - outer
     - far side at 0.5 V, 1.5 V and 2.8 V, middle node at VCM, worst current into the middle
       node
     - the outer device across the output swing

For each length the worst corner's leakage is fitted against the worst on-resistance as
log10(leakage) = c0 + c1·x + c2·x² with x = log10(Ron/1 kΩ), by scipy's curve_fit, and the
on-resistance against width in the same form. tables/tswitch_fit.yaml holds the coefficients
and the swept points. It is generated by ``make tables`` and rebuilt in every sign-off run,
where signoff's rebuilt check holds it equal to the committed copy. The fit stays within
1.6 % of every swept point of the NMOS for the inner and outer kinds and within 0.8 % for the
on-resistance. At the paper's bias the narrow NMOS devices depart from the form by up to 10 %
at L = 0.5 µm, where the channel current is not proportional to W. tests/test_tswitch.py
runs a 3 µm/0.5 µm NMOS directly at every corner and holds the fit to it within 5 %. Its
run on 2026-12-19 read 1206 Ω (fit 1215 Ω) and 1.438 fA (fit 1.444 fA).

.. image:: tswitch_trade.png
   :alt: NMOS leakage against Ron at ss and 85 °C, one curve per length, 27 °C and 85 °C

The plot is drawn by ``make plot`` from the committed fit. The stars mark today's
4 µm/0.5 µm device. These figures come from the fit file of the same sweep:

.. list-table::
   :header-rows: 1

   * - sg13_hv_nmos, 4 µm/0.5 µm
     - Figure
   * - Ron at ss, 85 °C
     - 906 Ω
   * - inner leakage, worst corner, 27 °C and 85 °C
     - 1.90 fA and 16.6 fA
   * - off current at the paper's bias, ff, 27 °C and 85 °C
     - 209 fA and 9.5 pA (fitted), 201 fA and 9.55 pA (swept)

At the T-switch's own bias the inner NMOS has no voltage across its channel, so only its
diffusion leaks, and that scales with W and not with L (1.91 fA for 4 µm at every length at
27 °C). A given Ron is therefore reached with the least leakage at the shortest length: at
1 kΩ the inner device leaks 1.5 fA at L = 0.45 µm and 7.9 fA at L = 2 µm. At the paper's
0.1 V the channel dominates and the same device leaks a hundred times more, which is the
current that the tie keeps off the summing node.

The PMOS is no alternative. With its gate at 0 V and its source at VCM it has 1.2 V of gate
drive against 2.1 V of body bias, so a 4 µm/0.5 µm device reads 2.9 MΩ at ss and 85 °C. Off,
its gate sits at VDD, 2.1 V above its diffusions, and the kit's model gives it 465 fA of
gate-induced drain leakage at ff and 27 °C (116 fA per µm). study/gate_induced_leak.sh shows
the cause: with the gate at VCM the same diffusion leaks 2.2 fA, while the NMOS reads 1.91 fA
with its gate at either 0 V or VCM. The plan's "about 15 fA per µm" for an HV PMOS drain is
thus low by about eight times at this bias, which only strengthens the rule that no PMOS
touches the summing node.
