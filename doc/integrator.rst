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
     - integrator output, to the comparator. OUT must carry 2 pF, the comparator's input
       included, because that load compensates the loop, and a lighter load lowers the
       loop's phase margin below the figures here.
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

The figures below come from the sign-off runs of commit 5ad67db in .ci/run on 2026-12-21, on
the netlists that signoff extracted. ``make rate-figures`` collected them into
doc/rate_figures.csv and wrote the tables that follow (doc/rate_figures.rst), and
``make plot`` drew doc/rate_error.png from the same file. Each variant's rates are given at
tt and at the corner of its greatest linearity figure.

.. include:: rate_figures.rst

.. figure:: rate_error.png

   Deviation of the count rate from each sweep's relative-weighted line, every corner.

The linearity row holds at every corner in both variants, at 0.330 % at worst in the
beam-loss channel (ss_hot) and 0.406 % in the area monitor (fs). With the dummies in the
bench's netlist, on the same layout (commit 1bfb308), they read 0.329 % and 0.417 %. No voltage
lies across a dummy, so leaving it out changes only the solver's rounding, and yet it moved
the area monitor's unloaded figure at single corners by up to 0.057 % (0.332 % to 0.275 % at sf,
0.338 % to 0.374 % at tt) and its loaded one by up to 0.17 % (0.060 % to 0.233 % at sf, 0.100 %
to 0.267 % at fs): other time steps move the loaded loop's bursts, and that is the bench's own
spread. The runs of commits 6015753
and 071fd31 read 0.332 % (ss_hot) and 0.344 % (tt) on a layout that differs only by two
Metal4 stubs, which add 0.04 fF and 0.02 fF to TOP (doc/layout.rst). The area monitor's fs
figure moved from 0.340 % to 0.417 % and its loaded figure at tt from 0.092 % to 0.257 %,
which is how far the loaded loop's burst regimes and the solver's error scatter the figures
for a change of the wiring that small. With the one-track-per-net channels (commit ef0da64)
they read 0.320 % and 0.360 %, and before the common-centroid placement (commit 32129b8)
0.350 % and 0.403 %. The stretch row to 2.6 µA is not met. Both requests ask more than their
ceiling there, the timing holds the rate at the ceiling, and the line bends by the shortfall
(10.59 % to 20.37 % and 10.38 % to 20.05 % over the corners). That is a property of the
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

In the sign-off run of commit 5ad67db the fault entry fails spec:linearity in both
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
     - 0.299 / 0.064
     - 0.226 / 1.142
     - 0.374 / 0.277
     - 76.9 / 156.9
   * - ss
     - 0.289 / 0.134
     - 0.213 / 1.967
     - 0.328 / 0.097
     - 94.4 / 173.2
   * - ff
     - 0.307 / 0.025
     - 0.262 / 0.430
     - 0.358 / 0.121
     - 59.9 / 628.5
   * - sf
     - 0.290 / 0.049
     - 0.211 / 1.537
     - 0.275 / 0.233
     - 76.8 / 158.0
   * - fs
     - 0.298 / 0.051
     - 0.269 / 1.183
     - 0.406 / 0.267
     - 77.0 / 156.6
   * - ss_hot
     - 0.330 / 0.124
     - 0.070 / 4.511
     - 0.351 / 0.286
     - 93.4 / 149.8
   * - ff_cold
     - 0.271 / 0.042
     - 0.243 / 0.124
     - 0.348 / 0.237
     - 60.4 / 147.1

The beam-loss channel is caught at five of its seven corners, all through the loaded sweep,
and missed at ff and ff_cold, where the faster switch recharges within the burst spacing.
The entry needs only one corner, so it holds, but the margin is thin, as the review of the
bench foresaw (finding C3). Under the fault it reads 1.142 % to 4.511 % where it is caught, and
0.430 % and 0.243 % where it is missed. With the dummies in the bench's netlist (commit
ea2aec4) it was caught at four corners and read 0.952 % at fs. In the run of commit 6015753 it
was caught at the same four corners (1.138 % to 4.500 %). With the one-track-per-net channels (commit 12fd5da) it was caught
at five corners (1.179 % to 4.537 %), and on the strip layout before the common-centroid
placement (commit 7fdf368) at four, with figures of 0.734 % to 4.598 % under the fault.

In the area monitor the planted stack (89.59 µm, nine devices of 9.96 µm) falls behind. Its
unloaded 1 µA run is held at the ceiling at every corner, and so are its loaded runs from
300 nA up (from 100 nA at ff). Below that the loaded runs count 2.6 to 3.7 times the clean
block's rate (127 kHz to 180 kHz at 10 nA against 49.0 kHz at tt), because each event moves only part
of Qref. The figures read 147 % to 173 % and 628 % at ff. With the one-track-per-net channels the loaded
sweep was a flat line at the ceiling from 30 nA up, which the bench holds to the unloaded
sweep's line, and read 538 % to 18221 %; on the strip layout 96.8 % to 201.8 %. Before that
rule the bench refused a flat sweep as one whose slope is not positive, and in a sign-off run
of the placement with the array at the bottom of the block, at three corners, the fault went
uncaught, because a refusal is no catch.

Cost
~~~~

The rate bench and its slow-switch fault take most of .ci/run's CPU time. The figures here
come from .ci/run pinned to two cores of one host with nothing else running, in one session
on 2026-12-21: commit ef0da64 at the session's start, commit 5ad67db two hours later, and
commit ef0da64 again right after it. The same commit took 15 % more CPU in the first run than
in the second, so each comparison below is of runs side by side in time, or of decks run at
the same time on cores of their own.

In the first run of commit ef0da64 (26 min 3 s, 46.9 CPU minutes) the clean bench took 464 s
of CPU over the seven corners in the beam-loss channel and 335 s in the area monitor, and
574 s and 422 s under the fault, 30 of the 46.9 minutes. No run was retried, clean or
faulted. The bench's cpu and events lines show why the fault's rerun costs more, per corner
and current:

- In the beam-loss channel the faulted loaded 1 µA run takes 34 s to 56 s per corner
  against 23 s to 39 s, with 3 % to 19 % more events (148 to 166 against 133 to 158). Each
  event costs more: the slow MLOW is a stack of five devices in series, four transistors
  more in the netlist, and its bottom plate still recharges when the next event of a burst
  starts, so the solver's steps stay short through the bursts. The other runs cost about what
  they cost clean.
- In the area monitor the faulted loaded runs at 10 nA and 30 nA fire 27 to 74 events
  against 10 to 12 and take 7 s to 22 s against 2 s to 4 s, because each event moves only
  part of Qref while the run's length is planned from the clean block's period. Their windows
  had ended after 11 % and 19 % of the run (ff_cold). From 300 nA up the faulted loaded runs
  are held and stop at the runaway level after 13 to 16 events against 76 to 89, so they cost
  less than the clean ones.
- No run was retried, so every window matched within the planned length, and the held runs
  stop at 0.5 V past UTP, after 13 to 16 events.

Three changes cut the CPU and keep every measurement:

- The bench leaves the dummies out of its netlist (above). Run side by side at tt, a corner
  took 48.6 s against 52.6 s (area monitor), 63.7 s against 68.0 s (beam-loss) and 99.3 s
  against 107.9 s (beam-loss under the fault) with and without them; the faulted area monitor
  took 66.5 s against 67.6 s. The first three pairs ran at the same time, six decks on six
  cores, which lengthens every run against two on two, and the fourth after them.
- The five transients of a sweep run in one ngspice (above), which reads the models and the
  cells once: about 0.35 s of a run's 0.85 s of set-up. The operating point, 0.4 s, is still
  solved for each run, since reset builds the circuit again.
- The router's search tests its nodes inline: a layout build of the beam-loss block took 12 s
  of CPU against 20 s, with the same routes (klayout's LayoutDiff finds the three cells of both
  variants identical). .ci/run builds each variant's layout once and again for each of the
  six fault entries.

In .ci/run of commit 5ad67db (23 min 51 s, 42.7 CPU minutes) the clean bench took 304 s and
217 s and the faulted one 549 s and 357 s, 1427 s in all. The second run of commit ef0da64,
right after it, took 22 min 14 s and 40.8 CPU minutes, with 413 s and 290 s for the clean
bench and 517 s and 386 s under the fault, 1606 s in all: the host ran faster than at the
session's start, when the same commit took 1795 s. Per corner, in seconds of CPU for the
unloaded and the loaded sweep, the second run of ef0da64 against 5ad67db:

.. list-table::
   :header-rows: 1

   * - Corner
     - Beam-loss, clean
     - Beam-loss, slow MLOW
     - Area monitor, clean
     - Area monitor, slow MLOW
   * - tt
     - 11 + 38 → 8 + 30
     - 12 + 49 → 11 + 55
     - 10 + 24 → 8 + 21
     - 20 + 41 → 13 + 36
   * - ss
     - 11 + 37 → 8 + 28
     - 11 + 52 → 15 + 62
     - 9 + 24 → 7 + 19
     - 13 + 31 → 12 + 32
   * - ff
     - 12 + 53 → 9 + 34
     - 15 + 66 → 15 + 62
     - 10 + 31 → 7 + 23
     - 13 + 29 → 14 + 38
   * - sf
     - 13 + 52 → 7 + 30
     - 13 + 67 → 11 + 53
     - 11 + 32 → 8 + 20
     - 15 + 36 → 17 + 42
   * - fs
     - 13 + 50 → 8 + 31
     - 14 + 61 → 11 + 60
     - 11 + 35 → 7 + 20
     - 16 + 34 → 18 + 39
   * - ss_hot
     - 13 + 45 → 8 + 40
     - 14 + 55 → 15 + 77
     - 10 + 31 → 7 + 35
     - 14 + 45 → 11 + 33
   * - ff_cold
     - 15 + 50 → 9 + 51
     - 14 + 73 → 20 + 83
     - 14 + 39 → 9 + 25
     - 18 + 63 → 13 + 38
   * - all seven
     - 89 + 324 → 59 + 245
     - 94 + 423 → 97 + 452
     - 75 + 215 → 53 + 164
     - 107 + 279 → 98 + 258

The targets that were set, half the bench's CPU and two thirds of the whole run's, are not
met. Against the ef0da64 run beside it the bench with its fault takes 0.89 of the CPU (1427 s
against 1606 s), 0.74 clean and 1.00 under the fault, and the whole run 1.05 (42.7 against 40.8
minutes), since the guard ring, the router and their tests came in between.

What was tried and not kept:

- A loaded run paused in ngspice's pipe mode (``stop after N``, then ``resume``) sixteen times
  over its planned length, stopped at the first pause where a window had ended, switched there
  to 2.6 µA by ``alter``, and taken on from where it stood where it proved too short. From the
  windows of ef0da64's runs this would have saved about a tenth of the bench (42 s, 55 s, 23 s
  and 83 s of 464 s, 574 s, 335 s and 422 s), a fifth under the fault in the area monitor.
  But after a ``resume`` ngspice 45 steps over the time point of the next XSPICE event: a
  loaded 10 nA run paused once after 100 time points left the whole run's waveform at the
  event 5 ns after the next burst's start, 120 µs later, and a faulted beam-loss run (sf,
  loaded 30 nA) stopped with 'Timestep too small' at xdut.mlow_s1 after its 26th pause. A
  pause that is only ended, never resumed, leaves the run as it was, but a run can't know
  before its pause whether its window will have ended. Every transient therefore runs whole.
- ngspice lowers trtol from 7 to 1 when a deck holds XSPICE code models. ``set xtrtol=7``
  halved the time points (beam-loss tt, 64.3 s to 37.4 s) but moved the linearity from
  0.309 % to 0.521 % (beam-loss, tt) and from 0.289 % to 1.199 % (area monitor, tt);
  xtrtol = 3 moved the area monitor's to 0.803 %. Both are far over a tenth of the 1 % limit.
- ``method=gear`` took 27 % more time points in the loaded 1 µA run at tt, and ``itl4=40`` took
  the same time points as the default, so the 21 % of time points rejected are the truncation
  error's, not Newton's.

What the targets would need: the CPU lies in the events. A beam-loss corner simulates about
260 events, 145 of them in the loaded 1 µA run (20·τload of window with its lead-in and end
bursts, and 24 held spacings at 2.6 µA), at about 150 time points each, most of them at the
four control edges of each event, and the model evaluation of the PSP transistors takes 85 %
of a time point. Half the CPU would need fewer events, a shorter window or fewer held spacings,
or fewer time points per event, a looser truncation tolerance, and the trials above show the
latter moving the linearity by more than a tenth of its limit.

Earlier runs, on other hosts: in .ci/run of commit ea2aec4 the rate bench took 9.8 and 7.3
minutes of CPU clean and 13.6 and 10.2 minutes under the fault, and the whole run 35 min 48 s
and 66.5 CPU minutes; in that of commit 6015753, 30 min 45 s and 57.4 minutes.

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
