T-switch
========

The T-switch (cell ``tswitch``) joins A to B through two HV NMOS in series, MSA and MSB,
both gated by EN. Their middle node MID is labelled in the cell. While EN is low, the tie
device MT holds MID at VCM, so the inner device MSB sees almost no Vds and its channel
leaks next to nothing. An HV inverter (MPI, MNI) makes the tie's gate ENB from EN. Every
switch of the block and of the input mux will be one of these.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - A
     - inout
     - outer side, for example OUT across Cf
   * - B
     - inout
     - inner side, the summing node
   * - VCM
     - input
     - 1.2 V, the tie's level
   * - EN
     - input
     - 3.3 V logic, switch on when high
   * - VDD, VSS
     - supply
     - 3.3 V and ground, VSS also the body of every NMOS

The tool sizes the T-switch per variant from the leakage-versus-Ron fit (doc/laws.rst and
doc/integrator.rst), and one size serves every T-switch of the block.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Area monitor, W/L (µm)
     - Beam-loss channel, W/L (µm)
   * - MSA, MSB
     - series pair
     - 2.02/0.45
     - 1.00/0.50
   * - MT
     - tie from MID to VCM
     - 1.01/0.45
     - 1.00/0.50
   * - MPI, MNI
     - inverter for ENB
     - 2/0.5, 1/0.5
     - 2/0.5, 1/0.5

Figures
-------

benches/switch.sp measures the on-resistance of both series devices with 50 mV across a
closed switch at VCM, and the off-state current drawn from B at VCM while A sits at 2.8 V,
with gmin at 1e-18 S. No row of the specification reads these figures, so ``signoff run``
does not run the bench. They come from ``signoff sim signoff/frontend.toml switch -D
variant=...`` on the extracted netlists: the area monitor's on the build of commit 12fd5da,
the beam-loss channel's, whose switch did not change, on 2026-12-20 for the sizing issue. The
prediction is the fit's, for one device, doubled for Ron, at the worst corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Area monitor ron_kohm
     - Area monitor off_leak_fa
     - Beam-loss ron_kohm
     - Beam-loss off_leak_fa
   * - tt
     - 2.31
     - 0.97
     - 5.55
     - 0.50
   * - ss
     - 2.53
     - 0.98
     - 6.08
     - 0.52
   * - ff
     - 2.11
     - 0.98
     - 5.05
     - 0.50
   * - sf
     - 2.42
     - 0.97
     - 5.81
     - 0.51
   * - fs
     - 2.21
     - 0.97
     - 5.29
     - 0.50
   * - ss_hot (85 °C)
     - 3.20
     - 8.98
     - 7.73
     - 5.07
   * - ff_cold (−40 °C)
     - 1.56
     - 0.09
     - 3.68
     - 0.04
   * - fit, worst corner
     - 3.17 (ss_hot)
     - 0.99 (27 °C), 9.05 (85 °C)
     - 7.57 (ss_hot)
     - 0.52 (27 °C), 5.05 (85 °C)

The off-state current is the junction of MSB's diffusion on B. The channel adds nothing
visible, which is what the tie is for. The first hand-sized cell (4/0.5 µm) read 1.34 kΩ and
1.87 fA at tt, and 16.6 fA at ss_hot, in the same bench on 2026-12-19.

Note that the operating point of this bench converges only with reltol at its default. At
1e-4 the ss corner falls back to a transient operating point that reads nanoamperes.

In the block: the leak bench
----------------------------

benches/leak.sp holds the integrator with every T-switch off and its tie closed (RST,
INJ_DUMP and INJ_CAL low, INJ_TIE high), forces IN to VCM through a source that measures its
current, and steps OUT from 0.5 V to 2.8 V in eleven steps of 0.23 V, each its own operating
point with gmin at 1e-18 S. It prints sum_leak_fa, the largest current into IN over the
steps, and clamp_vds_mv, the largest |Vds| of the two inner devices on IN (MSB of the reset
and dump switches), read between IN and their labelled middle nodes. The deck takes VCM as
its ground: each cmim unit has 55 mΩ in series with its plate, and with IN at 1.2 V the
rounding of the node voltages across those resistors read 1.4 pA at 27 °C and 85 °C alike.

The figures below are from ``signoff run signoff/frontend.toml -D variant=...`` on the
extracted netlists, in the sign-off runs of commit 6015753, the same to three digits as in
.ci/run of commit 12fd5da before the guard ring and the router. The prediction is the fit's
off current of one inner device at its Ron and length, twice, at the worst of the five
corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Area monitor, 27 °C
     - Area monitor, 85 °C
     - Beam-loss, 27 °C
     - Beam-loss, 85 °C
   * - tt
     - 1.94 fA
     - 17.2 fA
     - 1.01 fA
     - 9.61 fA
   * - ss
     - 1.97 fA
     - 18.0 fA
     - 1.04 fA
     - 10.1 fA
   * - ff
     - 1.96 fA
     - 16.8 fA
     - 1.00 fA
     - 9.29 fA
   * - sf
     - 1.95 fA
     - 17.6 fA
     - 1.02 fA
     - 9.85 fA
   * - fs
     - 1.94 fA
     - 17.0 fA
     - 1.00 fA
     - 9.43 fA
   * - fit, worst corner
     - 1.99 fA
     - 18.1 fA
     - 1.04 fA
     - 10.1 fA
   * - limit
     - 20 fA
     - 100 fA (stretch)
     - 20 fA
     - 100 fA (stretch)

The current is the junctions of the two diffusions on IN. study/junction_leak.sh simulates
one such diffusion alone: 0.504 fA for the beam-loss channel's 1.00/0.50 µm device and
0.983 fA for the area monitor's 2.05/0.45 µm device at tt (its size before the common-centroid
placement, which moved it to 2.02/0.45 µm through gm1), so twice these, 1.008 fA and
1.965 fA, match the bench at tt to the third digit. tests/test_leak.py makes the same
comparison on the fixed-size integrator (4 µm switches) in every test run.

The clamp row reads under 1e-8 mV at every corner: the tie holds each middle node within
nanovolts of IN.

With the reset switch's tie removed (the tswitch_tie_removed faults), its middle node floats
where the off currents of MSA and MSB and its own junction balance, 0.64 V (beam-loss) and
0.81 V (area monitor) from IN with OUT at 0.5 V. The clamp row sees it at once (645 mV and
820 mV at the worst corner). The summing node gains only MSB's off current at that Vds,
about 0.6 fA and 0.8 fA, so the leakage row reads 1.67 fA and 2.81 fA and cannot see the fault;
that entry stays in signoff/pending as a listed miss. These figures are from
``signoff sim ... leak`` on copies with the patch applied and ``make views`` run.
