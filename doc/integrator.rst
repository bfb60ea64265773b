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
Cf = CL/(gm1·budget·Vref/Ilin − 1), rounded up to an even count so that Cf's units stand in
pairs about the centre of the capacitor array (doc/layout.rst). That last term sets Cf at 4 pF
for both variants, 41 units, and the even count 42. The OTA is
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
     - 42 units, 4.198 pF
     - 42 units, 4.198 pF
   * - VTH
     - 1.2845 V
     - 1.4750 V
   * - gm1 by the rule, and of the drawn pair (tt table)
     - 295.3 µS
     - 295.3 µS
   * - τ0 (Cin 0.48 pF), τload
     - 9.2 ns, 0.51 µs
     - 9.2 ns, 5.0 µs
   * - T-switch series and tie NMOS, W/L
     - 2.02/0.45 µm and 1.01/0.45 µm
     - 1.00/0.50 µm and 1.00/0.50 µm
   * - MTIE, MLOW, MHIGH, W/L
     - 4.04/0.45 µm
     - 2.00/0.50 µm
   * - switch Ron, fit at ss and 85 °C
     - 1.58 kΩ
     - 3.79 kΩ
   * - dump step
     - 60.0 ns
     - 162.3 ns
   * - one event and its spacing
     - 80.0 ns in 100 ns
     - 182.3 ns in 500 ns
   * - recharge 7·Ron·Cref and the idle time
     - 4.4 ns in 20 ns
     - 53 ns in 317 ns
   * - bench comparator: R2 beside R1 = 100 kΩ, UTP and LTP
     - 280 Ω, 1.2845 V and 1.2753 V (9.21 mV)
     - 1460 Ω, 1.4750 V and 1.4275 V (47.49 mV)

The OTA is the same in both variants, because gm1 depends only on Cf and the 2 pF load on OUT.
build/VARIANT/sizes.md lists every sized quantity with its rule, and build/VARIANT/devices.json
every device.

Figures
-------

The table holds the tool's prediction and the figure that `signoff run` measured on the
netlist extracted from the GDS, over the seven corners. The measured figures come from
``signoff run signoff/frontend.toml -D variant=...`` in the sign-off runs of commit ea2aec4 on
2026-12-21, with the guard ring and the router of doc/layout.rst; the runs of commit 6015753
gave the same figures for this table. The offset sigma is
from 40 fixed-seed samples at tt, whose own standard error is about 11 %, so the two variants
read different sigmas of the same OTA.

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
     - 82.71 dB (tt)
     - 83.28 dB to 83.60 dB
     - 83.28 dB to 83.60 dB
   * - OTA unity-gain frequency, ac.ugf_mhz
     -
     - 23.5 MHz (tt)
     - 19.28 MHz to 26.33 MHz, 22.21 MHz at tt
     - the same
   * - supply current, dc.idd_ua
     - ≤ 200 µA
     - 110 µA
     - 109.3 µA to 109.6 µA
     - 109.3 µA to 109.6 µA
   * - offset sigma, dc.offset_mv
     - ≤ 2 mV
     - 0.977 mV
     - 1.002 mV
     - 0.889 mV
   * - phase margin, loop.pm_deg
     - ≥ 60°
     - not predicted
     - 71.1° (reset, ff_cold)
     - 71.8° (reset, ff_cold)
   * - area, integrator.area_um2
     - ≤ 50,000 µm² (stretch)
     - not predicted
     - 30,068 µm²
     - 28,682 µm²

The router cut the OTA's extracted wiring capacitance from 834 fF to 648 fF, and the beam-loss
integrator's from 1247 fF to 1040 fF, against the one-track-per-net channels of commit ef0da64
(signoff's pex). The loop's phase margin rose by about 0.8° and the OTA's unity-gain frequency
by 2.7 %. The channels of commit ef0da64 read 70.2° and 71.0°, 21.63 MHz at tt, and offsets of
0.815 mV and 0.978 mV. The common-centroid placement before them had doubled the OTA's wiring
capacitance (407 fF on the strip layout of commit 32129b8). The offset moves between layouts
because the extracted netlists number their devices apart, so the 40 fixed seeds fall on other
devices (doc/ota.rst).

Summing-node leakage
--------------------

benches/leak.sp forces IN to VCM, holds every T-switch off with its tie closed, and steps OUT
over the swing (doc/tswitch.rst gives the deck and the figures per corner). In the same
``signoff run`` of each variant of commit ea2aec4 (and of commit 6015753, whose figures are the same):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Predicted, worst of five
     - Area monitor, worst of five
     - Beam-loss channel, worst of five
   * - leakage, leak.sum_leak_fa at 27 °C
     - ≤ 20 fA
     - 1.99 fA and 1.04 fA
     - 1.97 fA (ss)
     - 1.04 fA (ss)
   * - leakage_85c, the same at 85 °C
     - ≤ 100 fA (stretch)
     - 18.1 fA and 10.1 fA
     - 18.0 fA (ss)
     - 10.1 fA (ss)
   * - vds_clamp, leak.clamp_vds_mv
     - ≤ 100 mV
     - not predicted
     - 8.3e-9 mV (ss)
     - 6.7e-9 mV (ss)

Both rows hold at the five process corners. The calibration figure is predicted in
build/VARIANT/prediction.md, but its bench is not written yet, so nothing measures it.

Count rate
----------

benches/rate.py measures the count rate of the extracted block with an XSPICE comparator
and event timing around it (benches/rate.sp). The comparator is a ``hyst`` model whose upper
threshold is VTH and whose hysteresis follows from the divider law of Comparative Analysis of
Ultra-Low Current Measurement Topologies, Section IV (the R2, UTP and LTP row of the sizing
table), followed by an ``adc_bridge`` with the 50 ns delay Td. The timing
is a one-shot chain of XSPICE gates, delays and latches with no clock. An event starts when
the comparator is high and a lock, set by the previous start, has cleared 1/ceiling later.
Four delayed copies of the start set and reset the latches that drive INJ_TIE, INJ_DUMP and
INJ_HIGH through a ``dac_bridge`` with 1 ns edges, in the five steps of the table above. OUT
carries 2 pF. RST falls once, 100 ns after the start, through a PWL source with a 1 ns edge.

The detector is joined at 300 ns. Until then an ideal follower holds the request's input
load at IN's own voltage, so the join moves no charge, and the current source pulling I out
of IN starts at the join. Each corner runs ten transients: 10, 30, 100 and 300 nA and 1 µA,
each without the load and with it. Both 1 µA runs continue at 2.6 µA after their own window.
The five transients of a sweep run one after the other in one ngspice, which reads the models
and the cells once: its control block gives each run its current, switch time and stop time by
``alterparam`` and builds the circuit again with ``reset``, so that each run is the one that a
deck of its own would give, time point for time point (tests/test_rate_bench.py holds the
waveform of a second run to that of the same point run alone).

The rate is counted between comparator crossings. The comparator only switches at analog
time points, which lie up to tstep apart on the ramp, so the crossing of OUT through VTH is
interpolated from the waveform, and in steady state two crossings are exactly Q/I apart.
Events inside a burst start on the lock and take their digital times. The windows
(aalvane/rate.py) are counted in events and bursts:

- Without the load, one event of lead-in, then every interval after it, three at least.
- With the load, every event comes in a burst at the ceiling spacing, even at 10 nA, because
  the load takes the dumped charge first and OUT is still above the lower threshold when the
  lock clears. A window runs from the crossing of one burst start to that of a later one,
  after a lead-in burst, over three bursts and 20·τload at least. Its two ends must hold the
  same state within 1 % of I·T, and the charge ΔS = (Cf + Cload + Cin)·ΔV_IN that they still
  hold apart is credited, rate = N/(T + ΔS/I). Of the windows that qualify, the one that ends
  first is taken.
- At 2.6 µA both requests ask more than their ceiling, the timing holds the events at the
  spacing, and OUT runs away. The held train is counted from its digital starts after one
  event of lead-in. It must hold more than twice the events of the longest burst before it,
  and OUT must end higher at its last event start than at its first counted one, so that it
  cannot be an ordinary burst, which always ends with OUT below where it began.
- A block that falls behind below the ceiling is measured by the same rules. A run that ends
  held reads its held rate with or without the load, and an unloaded run that bursts is
  counted between burst starts over three bursts at least. The clean block never does either,
  and each run prints bursting_CURRENT_SWEEP, the events of its own window that follow the
  one before by the spacing, which is 0 in every clean unloaded run. Once OUT has run 0.5 V
  past UTP before the switch, the run is stopped there (``stop when`` in the deck), because
  its train can only stay held. The clean block stays within 0.17 V of UTP at every corner.
  Such a run must read held, or it fails, and its 2.6 µA continuation, which was not run, is
  taken as held at the ceiling too.

tstep is a twentieth of the ramp between two events, Qref/(20·I), and the edges bring their
own breakpoints. A run that proves too short for its window is run again on its own, 1.5
times longer, at most twice. A rate of zero or below fails the run.

The extractor writes every finger and every capacitor unit as a device of its own, 126
transistors and 90 cap_cmim units (dummies included) in the beam-loss block. Before its runs the bench merges each set of identical devices between the same nets
into one instance with the set's multiplier (netlist.merge_parallel), and a drain and source
may swap within a set when their areas and perimeters swap with them. That leaves 49 devices.
On the strip layout before the common-centroid placement (102 transistors and 51 units, 55
after the merge) the loaded 1 µA transient at tt took 49 s in place of 99 s. The merge is exact (the kit's subcircuits pass m to the
model), but the solver then takes other time steps. A merged set shares one mismatch draw,
so the bench refuses a models header with mismatch libraries. The merge also leaves out every
device whose terminals all lie on one net: the dummies of the matched groups, with drain, gate,
source and bulk on VSS or VDD, and the dummy capacitor units with both plates on VSS. No
voltage lies across any of their junctions, gates or plates, so they carry no current and
their charge never changes. In the layout of commit 1bfb308 that leaves 41 of the beam-loss
block's 216 devices, in place of 49, and it took a quarter of the bench's CPU (below).

The bench prints the rate and deviation at every current, and these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Taken as
   * - rate.linearity_pct
     - worst deviation from the relative-weighted line, 10 nA to 1 µA, the worse sweep
   * - rate.linearity_load_pct
     - the same for the loaded sweep alone
   * - rate.linearity_2u6_pct
     - the same with 2.6 µA added, the worse sweep
   * - rate.qref_fc
     - 1/slope of the loaded sweep's line
   * - rate.qref_noload_fc
     - I/rate at 1 µA without the load
   * - rate.first_event_us
     - from the join to the first event at 10 nA with the load
   * - rate.least_spacing_ns
     - the least time between two event starts over every run

The figures below come from the sign-off runs of commit ea2aec4 on 2026-12-21, on the netlists
that signoff extracted. ``make rate-figures`` collected them into
doc/rate_figures.csv and wrote the tables that follow (doc/rate_figures.rst), and
``make plot`` drew doc/rate_error.png from the same file. Each variant's rates are given at
tt and at the corner of its greatest linearity figure.

.. include:: rate_figures.rst

.. figure:: rate_error.png

   Deviation of the count rate from each sweep's relative-weighted line, every corner.

The linearity row holds at every corner in both variants, at 0.329 % at worst in the
beam-loss channel (ss_hot) and 0.417 % in the area monitor (fs). The runs of commits 6015753
and 071fd31 read 0.332 % (ss_hot) and 0.344 % (tt) on a layout that differs only by two
Metal4 stubs, which add 0.04 fF and 0.02 fF to TOP (doc/layout.rst). The area monitor's fs
figure moved from 0.340 % to 0.417 % and its loaded figure at tt from 0.092 % to 0.257 %,
which is how far the loaded loop's burst regimes and the solver's error scatter the figures
for a change of the wiring that small. With the one-track-per-net channels (commit ef0da64)
they read 0.320 % and 0.360 %, and before the common-centroid placement (commit 32129b8)
0.350 % and 0.403 %. The stretch row to 2.6 µA is not met. Both requests ask more than their
ceiling there, the timing holds the rate at the ceiling, and the line bends by the shortfall
(10.59 % to 20.37 % and 10.38 % to 20.03 % over the corners). That is a property of the
requests, and it stands in signoff/pending.

I/Qref at 1 µA would read 1000.4 kHz and 5002.5 kHz, but the block moves 1019.6 fC and
206.5 fC per event there without the load, 2.0 % and 3.3 % above Cref·Vref. The area monitor's
share was 8.9 % with the one-track-per-net channels and 13.7 % on the strip layout before the
common-centroid placement, where Cref's units stood beside the channel. The router's quiet
nets keep the switching wires off TOP (doc/layout.rst).

A fixed-rate study (study/fixed_rate.py --split, tt, on the build of commit 071fd31) splits the
excess at 100 nA, 15.04 fC in the beam-loss channel and 5.46 fC in the area monitor:

.. list-table::
   :header-rows: 1

   * - Share of the excess at 100 nA
     - Beam-loss
     - Area monitor
   * - wiring between TOP and BOTTOM (15.57 fF and 5.31 fF), times Vref
     - 15.57 fC
     - 5.31 fC
   * - measured: the run with that wiring against the run without it
     - 14.90 fC
     - 4.76 fC
   * - Cref times IN's offset below VCM
     - 0.45 fC
     - 0.09 fC
   * - the rest, the switches' charge, with 1 ns edges
     - −0.31 fC
     - +0.61 fC
   * - the same with 10 ns edges
     - +0.34 fC
     - +0.93 fC

The extraction adds the TOP–BOTTOM wiring to Cref, and it carries almost all of the excess in
both variants; the switches release under 1 fC per event either way. The previous run of this
study, on the strip layout, found 36.1 fF and 29.6 fF of that wiring and about −3 fC from the
switches. The charge per event grows from 100 nA to 1 µA by 0.49 % (beam-loss) and 0.59 %
(area monitor). The law's growth is the rise of IN's offset below VCM over Vref, 0.457 % in
both (0.45 mV to 5.03 mV and 0.44 mV to 5.01 mV measured), so the rate bends below the line at
1 µA as predicted. The area monitor's further 0.13 % is not in the law; the paragraph after the
next table names what may carry it.

Predictions against the bench at tt, from the agreement check of the same run
(build/VARIANT/measured.md, difference relative to the measured value):

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Beam-loss
     - Area monitor
   * - rate.linearity_pct
     - 0.276 %
     - 0.295 % (6.4 %)
     - 0.338 % (18.2 %)
   * - rate.linearity_2u6_pct
     - 16.15 %
     - 15.67 % (3.0 %)
     - 15.36 % (5.2 %)
   * - rate.qref_fc
     - 999.6 fC and 199.9 fC
     - 1012.3 fC (1.3 %)
     - 204.4 fC (2.2 %)
   * - rate.qref_noload_fc
     - 1004.6 fC and 200.9 fC
     - 1019.6 fC (1.4 %)
     - 206.5 fC (2.7 %)
   * - rate.first_event_us
     - 120.5 µs and 36.0 µs
     - 121.4 µs (0.8 %)
     - 35.78 µs (0.6 %)
   * - rate.least_spacing_ns
     - 500 ns and 100 ns
     - 500.41 ns (0.1 %)
     - 100.41 ns (0.4 %)

The predictions of Qref count neither the TOP wiring nor the switches' charge, because the
tool has no model of the layout's wiring or of channel charge. The area monitor moves 2.2 %
more than Cref·Vref per event, against 7.5 % with the one-track-per-net channels, whose Qref
let 2.6 µA ask only 12.1 MHz of the 10 MHz ceiling and kept its stretch figure 27.3 % from the
prediction. Now 2.6 µA asks 12.7 MHz, and the figure agrees within 5.2 %. Its linearity agrees
only just, 18.2 % from the prediction in this run and 19.8 % in the run of commit 071fd31, and
at tighter solver tolerances it reads 0.365 % on the build of 071fd31, 24 % from the
prediction (the solver's error below), so the agreement at the bench's tolerances rests in
part on the solver's error. On the strip layout before the common-centroid placement
it read about 0.39 % at the tighter tolerances, 29 % from the prediction. The law leaves out
two shares that grow with the current: the ramp error acts on all of TOP's capacitance, the
wiring included, and OUT couples to TOP (15 fF on the strip layout; 0.93 fF and 0.81 fF now,
from the extraction of the fixed-rate study above).

The first event at 10 nA with the load is predicted as Cf·(VTH − VCM)/I + τload.
tests/test_rate_bench.py runs that point on a fresh extraction and holds it within 3 % of
the same formula with the netlist's Cf and its IN–OUT wiring, and holds the charge per event
at 1 µA without the load within 2 % of (Cref + wiring)·Vref from the netlist.

tstep was checked at the loaded 1 µA point at tt on the merged netlist (study/rate_tstep.py,
on the build of commit 6015753). The beam-loss channel reads 987.384 kHz at tstep = 50 ns and
987.123 kHz at 10 ns, 0.026 % apart, with 124 events in both runs. The area monitor reads
4893.67 kHz at 10 ns and 4894.48 kHz at 2 ns, 0.017 % apart, with 62 events in both. Both
are within the 0.05 % asked. With the one-track-per-net channels (commit 12fd5da) the area
monitor's two runs stood 0.057 % apart, and on the strip layout before the common-centroid
placement they settled into bursts of five and of four events, two stable regimes of the
loaded loop in which IN sits apart at the burst starts, and stood 0.26 % apart.

The solver's own error was measured with study/rate_accuracy.py at tt, on the merged and
the whole netlist, at ngspice's default tolerances and at reltol = 1e-4 with a fifth of the
step, on the build of commit 071fd31:

.. list-table::
   :header-rows: 1

   * - Sweep
     - Default, merged
     - Default, whole
     - Tight, merged
     - Tight, whole
   * - Beam-loss, unloaded
     - 0.296 %
     - 0.298 %
     - 0.299 %
     - 0.300 %
   * - Area monitor, unloaded
     - 0.344 %
     - 0.349 %
     - 0.365 %
     - 0.366 %
   * - Beam-loss, loaded
     - 0.048 %
     - not run
     - 0.064 %
     - not run
   * - Area monitor, loaded
     - 0.092 %
     - not run
     - 0.090 %
     - not run

At the tight tolerances the two netlists agree within 0.01 % in every rate, so the merge is
exact and the spread at the default tolerances is the solver's. The area monitor's unloaded
figure reads 0.021 % low at the bench's tolerances (0.09 % low on the strip layout). reltol =
1e-4 alone gives 0.363 % at 1.5 times the CPU (24.8 s against 16.5 s for the sweep), which the
budget with the slow-switch fault does not hold, and the error is under a tenth of the 1 %
limit, so the bench keeps the default. With reltol = 1e-4 alone the area monitor's loaded 1 µA
run reads 4879.2 kHz against 4893.7 kHz at the default and 4893.0 kHz at the tight
tolerances, and its loaded figure 0.281 %; the beam-loss loaded figure reads 0.077 %. The
loaded sweeps were not run on the whole netlist.

Slow recharge switch
~~~~~~~~~~~~~~~~~~~~

The requirements' injection fault slows the recharge switch MLOW, the bottom-plate switch to
VREFL. A slow dump switch would take the same share of Qref in every event, a gain error that
the line absorbs. A slow recharge switch leaves the bottom plate short of VREFL by a share
that grows as the time between events shrinks, so Qref falls as the rate rises. The law
(``RECHARGE_SHORTFALL`` in doc/laws.rst) gives that share as exp(−t/(Ron·Cref)), with
t = spacing − t_step − t_dump from the end of one dump step to the start of the next.

tests/faults/injection_switch_slow.patch gives MLOW the sizing's slow_recharge_l, the least
length whose 7·Ron·Cref at tt exceeds the 1 µA period Qref/1 µA, at its own width. Ron comes
from the ron_typical block of the T-switch fit (tt, 27 °C, source at VCM, lengths up to
200 µm), interpolated as a power of the length. The kit's PCell stops at 10 µm, so the sizing
draws a long MLOW as a stack of equal devices in series under one gate (sizing.series_stack):

.. list-table::
   :header-rows: 1

   * - Variant
     - MLOW as sized
     - Under the fault
     - 7·Ron·Cref against the period
     - Shortfall, events evenly spaced
     - Shortfall at the ceiling spacing
   * - Beam-loss
     - 2 µm / 0.5 µm
     - 42.46 µm, five devices of 8.5 µm
     - 999.8 ns against 999.6 ns
     - 0.30 %
     - 9.7 %
   * - Area monitor
     - 4.04 µm / 0.45 µm
     - 89.59 µm, nine devices of 9.96 µm
     - 199.9 ns against 199.9 ns
     - 0.89 %
     - 29 %

The law's figures describe an ideal resistor. The design review (finding D1) ran the recharge
path with the planted stacks: with the source at VREFL the stack's Ron is 85 kΩ, and its own
channel capacitance (0.38 pF and 1.66 pF) slows it, so the beam-loss stack settles in 738 ns
of its 1 µs period at tt, and the area monitor's in 691 ns of its 200 ns. The fault keeps the
definition of the requirements, and the sensitivity runs below give the row against the
length itself.

study/recharge_switch.py builds the extracted block with MLOW at each length and runs the
rate bench at tt through ``signoff sim`` (doc/recharge_sensitivity.csv, which it wrote). The
figures are of the build of commit 071fd31; at the sized length and at the fault's length they
equal those of that commit's sign-off run at tt:

.. list-table::
   :header-rows: 1

   * - Variant
     - MLOW length
     - 7·Ron·Cref
     - Law's shortfall, even / ceiling
     - Unloaded
     - Loaded
     - Row
   * - Beam-loss
     - 0.5 µm (sized)
     - 9.3 ns
     - 0 / 0
     - 0.296 %
     - 0.048 %
     - met
   * -
     - 10.71 µm (a quarter period)
     - 250 ns
     - 0 / 0.009 %
     - 0.289 %
     - 0.052 %
     - met
   * -
     - 20 µm
     - 470 ns
     - 0 / 0.70 %
     - 0.287 %
     - 0.023 %
     - met
   * -
     - 30 µm
     - 706 ns
     - 0.026 % / 3.7 %
     - 0.273 %
     - 0.222 %
     - met
   * -
     - 42.46 µm (the fault)
     - 1000 ns
     - 0.29 % / 9.7 %
     - 0.221 %
     - 1.138 %
     - caught
   * - Area monitor
     - 0.45 µm (sized)
     - 0.79 ns
     - 0 / 0
     - 0.344 %
     - 0.092 %
     - met
   * -
     - 3 µm
     - 6.5 ns
     - 0 / 0
     - 0.352 %
     - 0.267 %
     - met
   * -
     - 6 µm
     - 13 ns
     - 0 / 0
     - 0.356 %
     - 0.287 %
     - met
   * -
     - 12 µm
     - 27 ns
     - 0 / 0.010 %
     - 0.318 %
     - 0.094 %
     - met
   * -
     - 22.45 µm (a quarter period)
     - 50 ns
     - 0 / 0.74 %
     - 0.301 %
     - 4.027 %
     - caught
   * -
     - 89.59 µm (the fault)
     - 200 ns
     - 0.89 % / 29 %
     - 77.0 %
     - 157.1 %
     - caught

At tt the row starts to catch a slow recharge switch between 30 µm and 42.46 µm in the
beam-loss channel and between 12 µm and 22.45 µm in the area monitor, in both through the
loaded sweep, where the events come at the ceiling spacing. At the fault's length the
beam-loss unloaded sweep reads straighter (0.221 % against 0.296 %), as the review of the
bench foresaw (finding C3), because the recharge shortfall at 1 µA cancels part of the growth
of the charge from the ramp error. Below the fault's length the figures scatter by about as
much as the solver's own error and the loaded loop's burst regimes move them (the area
monitor's unloaded figure lies between 0.30 % and 0.36 %), so no trend can be read there. At
its own length the area monitor's injector falls behind altogether: its unloaded 1 µA run
and its loaded runs from 300 nA up count at the ceiling, 9959 kHz, and every loaded run below
2.6 µA counts in bursts (15 to 27 in the bench's bursting figures).

In the sign-off run of commit ea2aec4 the fault entry fails spec:linearity in both
variants. Its linearity per corner, without the fault and with it, in per cent (the row takes
the worse sweep, against 1 %):

.. list-table::
   :header-rows: 1

   * - Corner
     - Beam-loss, clean (unloaded / loaded)
     - Beam-loss, slow MLOW
     - Area monitor, clean
     - Area monitor, slow MLOW
   * - tt
     - 0.295 / 0.048
     - 0.231 / 1.338
     - 0.338 / 0.257
     - 76.8 / 156.9
   * - ss
     - 0.286 / 0.137
     - 0.206 / 2.151
     - 0.352 / 0.104
     - 94.6 / 173.1
   * - ff
     - 0.305 / 0.129
     - 0.265 / 0.577
     - 0.343 / 0.096
     - 60.0 / 628.4
   * - sf
     - 0.292 / 0.067
     - 0.211 / 1.671
     - 0.332 / 0.060
     - 76.7 / 158.0
   * - fs
     - 0.300 / 0.056
     - 0.264 / 0.952
     - 0.417 / 0.100
     - 77.0 / 156.3
   * - ss_hot
     - 0.329 / 0.097
     - 0.069 / 4.557
     - 0.348 / 0.298
     - 93.4 / 157.0
   * - ff_cold
     - 0.272 / 0.021
     - 0.248 / 0.132
     - 0.342 / 0.238
     - 60.2 / 147.2

The beam-loss channel is caught at four of its seven corners, all through the loaded sweep,
and missed at ff, fs and ff_cold, where the faster switch recharges within the burst spacing.
The entry needs only one corner, so it holds, but the margin is thin, as the review of the
bench foresaw (finding C3). Under the fault it reads 1.338 % to 4.557 % where it is caught and 0.132 % to
0.952 % where it is missed. In the run of commit 6015753 it was caught at the same four
corners (1.138 % to 4.500 %). With the one-track-per-net channels (commit 12fd5da) it was caught
at five corners (1.179 % to 4.537 %), and on the strip layout before the common-centroid
placement (commit 7fdf368) at four, with figures of 0.734 % to 4.598 % under the fault.

In the area monitor the planted stack (89.59 µm, nine devices of 9.96 µm) falls behind. Its
unloaded 1 µA run is held at the ceiling at every corner, and so are its loaded runs from
300 nA up (from 100 nA at ff). Below that the loaded runs count 2.6 to 3.7 times the clean
block's rate (126 kHz to 181 kHz at 10 nA against 48.6 kHz), because each event moves only part
of Qref. The figures read 147 % to 173 % and 628 % at ff. With the one-track-per-net channels the loaded
sweep was a flat line at the ceiling from 30 nA up, which the bench holds to the unloaded
sweep's line, and read 538 % to 18221 %; on the strip layout 96.8 % to 201.8 %. Before that
rule the bench refused a flat sweep as one whose slope is not positive, and in a sign-off run
of the placement with the array at the bottom of the block, at three corners, the fault went
uncaught, because a refusal is no catch.

Cost. In .ci/run of commit ea2aec4 on two cores the rate bench took 69 s to 101 s of CPU per
corner in the beam-loss channel, 9.8 minutes over the seven corners, and 52 s to 86 s, 7.3
minutes, in the area monitor. The loaded 1 µA run is the costly one, 39 s at tt in the
beam-loss channel. Under the slow-switch fault the bench took 109 s to 128 s per corner, 13.6
minutes, in the beam-loss channel and 78 s to 95 s, 10.2 minutes, in the area monitor, where
the faulted block's runs that ran away were stopped at 0.5 V past UTP. The whole .ci/run took
35 min 48 s and 66.5 minutes of CPU there. In .ci/run of commit 6015753, whose layout lacks
only the two longer stubs, it took 30 min 45 s and 57.4 minutes, with 7.8 and 5.8 minutes for
the clean bench and 12.2 and 8.9 under the fault. Whether the host's speed or the runs' own
step counts make the difference was not measured. With the one-track-per-net channels (commit 44df4ce)
it took 32 min 13 s and 57.9 minutes, with 9.5 and 6.8 minutes for the clean bench and 14.0
and 9.9 minutes under the fault (30 min 39 s and 53.7 minutes on the strip layout, commit
f5da594). Before the stop the area monitor's faulted tt corner took 245 s on the strip layout,
with the same figures (``signoff sim`` at tt).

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
     - 73.7° (ff_cold)
     - 73.7° (ff_cold)
     - 17.5 MHz
   * - integrate with the input load
     - 89.8° (ss)
     - 90.8° (ss)
     - 308 kHz (100 pF), 31 kHz (1 nF)
   * - reset, input disconnected
     - 71.1° (ff_cold)
     - 71.8° (ff_cold)
     - 17.8 MHz, 17.4 MHz

The feedback factor while integrating is about Cf/(Cf + 0.3 pF) = 0.93, so the crossover sits
just under the OTA's own unity-gain frequency with 2.3 pF. The input load lowers the feedback
factor to 4/104 or 4/1004, and the crossover falls far below the second pole. In reset the
switch's Ron with the input capacitance costs a degree or two against the integrate state.

Layout
------

The generator draws the block flat in four bands of two rows, each pair of rows about its own
routing channel, with the summing node's devices in the top two bands inside a ptap1 guard
ring on VSS and the Cf and Cref units in one common-centroid array to the right
(doc/layout.rst). The OTA's input pair, sinks, load mirror and cascodes stand in common
centroid, ABBA over BAAB, with dummies. Our own grid router joins every net on Metal1 to
Metal4, IN first and kept inside the ring below Metal4, then the T-switches' middle nodes and
TOP, kept a track apart from the other nets. The block measures 207.16 µm by 138.46 µm
(28,682 µm²) for the beam-loss channel and 217.17 µm by 138.46 µm (30,068 µm²) for the area
monitor. DRC and LVS are clean for ota, tswitch and integrator in both variants, and the ring
check passes both.
