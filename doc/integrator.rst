Integrator
==========

The integrator (cell ``integrator``) is the charge-balancing front end without its comparator
and timing. The detector current is integrated on Cf between IN and OUT by the OTA, and every
time OUT crosses the comparator threshold VTH the injector pushes one reference charge
Qref = Cref·Vref into IN, so OUT steps down by Qref/Cf. A current I then gives a count rate of
I/Qref. The tool sizes the block from a range request (requests/VARIANT.yaml), and every
figure below comes from the committed requests of the two variants.

The block contains:

- the folded-cascode OTA (``ota``, doc/ota.rst) with INP on VCM and INN on IN,
- Cf, a cap_cmim unit array with its top plate on IN and its bottom plate on OUT,
- the reset T-switch (``tswitch``, doc/tswitch.rst) from OUT to IN, enabled by RST,
- the injector: Cref, a unit array of the same unit with its top plate on net TOP and its
  bottom plate on net BOTTOM, the top-plate tie MTIE to VCM, the bottom-plate switches MLOW
  to VREFL and MHIGH to VREFH, an HV inverter that makes HIGH_B from INJ_HIGH, and two
  T-switches from TOP, one onto IN (``dump``) and one onto CAL_OUT (``cal``).

Only NMOS devices touch IN with a drain or source: the inner series devices of the reset and
dump T-switches. The middle node of each T-switch (Xreset_MID, Xdump_MID, Xcal_MID) is
labelled in the layout, so a bench can probe it on the extracted netlist.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - 3.3 V and ground
   * - IBIAS
     - input
     - bias current into the OTA's reference diode, 10 µA
   * - IN
     - inout
     - summing node, the detector connects here through the input mux
   * - OUT
     - output
     - integrator output, to the comparator
   * - CAL_OUT
     - inout
     - injector output for calibrating another channel
   * - VCM
     - input
     - common-mode reference, 1.2 V
   * - VREFL, VREFH
     - input
     - injector references, 0.5 V and 1.5 V, so Vref = 1.0 V
   * - RST
     - input
     - reset, 3.3 V logic, asserted high
   * - INJ_TIE, INJ_DUMP, INJ_CAL, INJ_HIGH
     - input
     - injector phases, 3.3 V logic

Operation
---------

While RST is high the reset switch closes the OTA in unity gain, so OUT = IN = VCM plus the
offset. When RST falls the block integrates, and a current flowing out of IN makes OUT ramp up
at I/Cf. Each T-switch is off with its series devices open and its middle node tied to VCM by
its own tie device, which its EN drives through an inverter inside the cell.

An event runs these steps, and at idle the top plate sits at VCM and the bottom plate at
VREFL:

.. list-table::
   :header-rows: 1

   * - Step
     - INJ_TIE
     - INJ_DUMP
     - INJ_HIGH
     - What happens
   * - idle
     - 1
     - 0
     - 0
     - MTIE holds TOP at VCM, MLOW holds BOTTOM at VREFL
   * - 1
     - 0
     - 0
     - 0
     - tie released
   * - 2
     - 0
     - 1
     - 0
     - TOP joined to IN through the dump T-switch
   * - 3 (dump)
     - 0
     - 1
     - 1
     - BOTTOM steps to VREFH and pushes Cref·Vref into IN
   * - 4
     - 0
     - 0
     - 1
     - TOP released
   * - 5 (recharge)
     - 1
     - 0
     - 0
     - TOP retied to VCM and BOTTOM back at VREFL, with the charge taken from VCM and VREFL

Steps 1, 2, 4 and 5 take 5 ns each in the sizing. The dump step lasts as long as the OTA needs
to slew and settle plus the settling of the switches. In calibration INJ_CAL takes the place of
INJ_DUMP, INJ_HIGH idles high and the dump step takes BOTTOM down, so each event pulls Qref
out of the other channel's summing node. Note that the charge MTIE releases onto TOP when INJ_TIE falls
reaches both IN and CAL_OUT with the same sign, so the calibration ratio of the area monitor
depends on the control edges (finding B1 of doc/design_review.rst). The block does not set
its own edges yet.

Sizing
------

The tool applies the laws of doc/laws.rst in this order. Qref is the most whole units of
Cref with Cref·Vref ≤ Ileast·T that still counts 1 µA within the count-rate ceiling. Cf is the
fewest units over Qref/0.5 V, the comparator overshoot Ilin·Td/0.1 V, and the Cf at which the
input pair's gm1 (gm/ID = 15 S/A at 20 µA, 300 µS) meets the 0.5 % curvature budget,
Cf = CL/(gm1·budget·Vref/Ilin − 1). That last term sets Cf at 4 pF for both variants. The OTA is
sized from the gm/ID tables. The switches come from the T-switch fit: the dump path (MHIGH and
the two series devices of the dump T-switch, with MHIGH counted at twice its fitted Ron
because the fit holds Ron at VCM and MHIGH passes VREFH) must settle to 0.1 % (7 τ) within
the OTA's own part of the dump step, and the whole event may take at most 0.8 of the spacing
1/ceiling. Of the fitted lengths, the one with the least inner leakage at 27 °C is taken, at the
least width on the 10 nm grid that meets Ron (1 µm at the least).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Area monitor
     - Beam-loss channel
   * - request: least, greatest current
     - 2 fA, 100 nA
     - 1 pA, 1 µA
   * - request: window, ceiling, input load
     - 100 s, 10 MHz, 100 pF
     - 1 s, 2 MHz, 1 nF
   * - Cref (units of 99.96 fF, 8.11 µm square)
     - 2 units, 199.9 fF
     - 10 units, 999.6 fF
   * - Qref
     - 199.9 fC
     - 999.6 fC
   * - Cf
     - 41 units, 4.098 pF
     - 41 units, 4.098 pF
   * - VTH
     - 1.2860 V
     - 1.4811 V
   * - gm1 by the rule, and of the drawn pair (tt table)
     - 297.6 µS
     - 297.6 µS
   * - τ0 (Cin 0.50 pF), τload
     - 9.2 ns, 0.51 µs
     - 9.2 ns, 5.0 µs
   * - T-switch series and tie NMOS, W/L
     - 2.05/0.45 µm and 1.03/0.45 µm
     - 1.00/0.50 µm and 1.00/0.50 µm
   * - MTIE, MLOW, MHIGH, W/L
     - 4.10/0.45 µm
     - 2.00/0.50 µm
   * - switch Ron, fit at ss and 85 °C
     - 1.56 kΩ
     - 3.79 kΩ
   * - dump step
     - 60.0 ns
     - 162.6 ns
   * - one event and its spacing
     - 80.0 ns in 100 ns
     - 182.6 ns in 500 ns
   * - recharge 7·Ron·Cref and the idle time
     - 4.4 ns in 20 ns
     - 53 ns in 317 ns
   * - bench comparator: R2 beside R1 = 100 kΩ, UTP and LTP
     - 290 Ω, 1.2860 V and 1.2765 V (9.54 mV)
     - 1500 Ω, 1.4811 V and 1.4323 V (48.77 mV)

The OTA is the same in both variants, because gm1 depends only on Cf and the 2 pF load on OUT.
build/VARIANT/sizes.md lists every sized quantity with its rule, and build/VARIANT/devices.json
every device.

Figures
-------

The table holds the tool's prediction and the figure that `signoff run` measured on the
netlist extracted from the GDS, over the seven corners. The measured figures come from
``signoff run signoff/frontend.toml -D variant=...`` in .ci/run on a clean clone of main on
2026-12-20, in the change that built the block; the leak bench's runs of the next change
read the same. The offset sigma is from 40 fixed-seed samples at tt, whose own standard
error is about 11 %, so the two variants read different sigmas of the same OTA.

The gain was first predicted at 81.56 dB with every ro taken at the table's 0.5 V or 1.5 V
column, 20.8 % of the measured gain below it. The sizing now reads each device's gm/gds at its
own Vds with OUT at VCM (the NMOS cascode at 0.71 V, not 0.5 V) and predicts 82.76 dB, 9.0 %
below. The NMOS cascode's body effect is still left out, because the tables hold no body
column for the NMOS; it would raise the prediction toward the measurement. The agreement check (aalvane/checks/agreement.py)
holds every predicted figure to its twin within 20 % after each sign-off, and writes both
sheets side by side in build/VARIANT/measured.md.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Predicted
     - Area monitor
     - Beam-loss channel
   * - OTA DC gain, ac.gain_db
     - ≥ 70 dB
     - 82.76 dB (tt)
     - 83.42 dB to 83.73 dB
     - 83.42 dB to 83.73 dB
   * - OTA unity-gain frequency, ac.ugf_mhz
     -
     - 23.68 MHz (tt)
     - 19.85 MHz to 27.12 MHz, 22.86 MHz at tt
     - the same
   * - supply current, dc.idd_ua
     - ≤ 200 µA
     - 110 µA
     - 109.3 µA to 109.6 µA
     - 109.3 µA to 109.6 µA
   * - offset sigma, dc.offset_mv
     - ≤ 2 mV
     - 0.968 mV
     - 0.861 mV
     - 0.957 mV
   * - phase margin, loop.pm_deg
     - ≥ 60°
     - not predicted
     - 72.7° (reset, ff_cold)
     - 73.4° (reset, ff_cold)
   * - area, integrator.area_um2
     - ≤ 50,000 µm² (stretch)
     - not predicted
     - 15,671 µm²
     - 15,671 µm²

Summing-node leakage
--------------------

benches/leak.sp forces IN to VCM, holds every T-switch off with its tie closed, and steps OUT
over the swing (doc/tswitch.rst gives the deck and the figures per corner). In the same
``signoff run`` of each variant on 2026-12-20, for the leakage issue:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Predicted, worst of five
     - Area monitor, worst of five
     - Beam-loss channel, worst of five
   * - leakage, leak.sum_leak_fa at 27 °C
     - ≤ 20 fA
     - 2.01 fA and 1.04 fA
     - 2.00 fA (ss)
     - 1.04 fA (ss)
   * - leakage_85c, the same at 85 °C
     - ≤ 100 fA (stretch)
     - 18.3 fA and 10.1 fA
     - 18.2 fA (ss)
     - 10.1 fA (ss)
   * - vds_clamp, leak.clamp_vds_mv
     - ≤ 100 mV
     - not predicted
     - 8.2e-9 mV (ss)
     - 6.7e-9 mV (ss)

Both rows hold at the five process corners. The calibration figure is predicted in
build/VARIANT/prediction.md, but its bench is not written yet, so nothing measures it.

Stability
---------

benches/loop.py measures the loop gain by Tian's method. It copies the extracted netlist,
moves the gates of the OTA's input devices off IN onto a new node, and puts the probe
between IN and that node, so the operating point is unchanged. OUT carries 2 pF. While the
block integrates, Cf alone gives IN no DC path, so a 1 GH inductor from OUT to IN sets the
operating point and is open at the crossover.

.. list-table::
   :header-rows: 1

   * - State
     - Area monitor, least margin
     - Beam-loss channel, least margin
     - Crossover at tt
   * - integrate, no input load
     - 75.2° (ff_cold)
     - 75.2° (ff_cold)
     - 18.5 MHz
   * - integrate with the input load
     - 89.8° (ss)
     - 90.8° (ss)
     - 311 kHz (100 pF), 32 kHz (1 nF)
   * - reset, input disconnected
     - 72.7° (ff_cold)
     - 73.4° (ff_cold)
     - 18.8 MHz, 18.5 MHz

The feedback factor while integrating is about Cf/(Cf + 0.3 pF) = 0.93, so the crossover sits
just under the OTA's own unity-gain frequency with 2.3 pF. The input load lowers the feedback
factor to 4/104 or 4/1004, and the crossover falls far below the second pole. In reset the
switch's Ron with the input capacitance costs a degree or two against the integrate state.

Layout
------

The generator draws the block flat: the NMOS row, a Metal3 channel with one track per net, the
PMOS wells above it, and the Cf and Cref arrays to the right, each with its bottom plates
joined on Metal5 and its top plates on TopMetal1. The block measures 333.3 µm by 47.0 µm
(15,671 µm²) in both variants. DRC and LVS are clean for ota, tswitch and integrator in both
runs. The common-centroid placement, the dummies, the guard ring and the router come later
and stand in signoff/pending.
