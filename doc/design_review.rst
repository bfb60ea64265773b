Design review
=============

Before any design work the front-end plan went through a design review that read only the
requirements and the plan and worked concrete cases through it. Each fault below was shown
with a failing case and fixed in the plan. No limit of the specification was changed. The
last column names the test or sign-off run that covers the fix, or the part that is not
built yet and so covers nothing so far. Parts not built yet also stand in signoff/pending.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An unweighted line through the count rates at 10 nA to 1 µA takes its slope from the
       1 µA points, so 0.5 % of curvature there reads 3.51 % at 10 nA against the 1 % limit.
     - high
     - Linearity is the worst deviation from a line fitted with relative weights, relative
       to the line. The same curvature then reads 0.28 %. The tool predicts the figure with
       the bench's own fit.
     - The rate bench (benches/rate.py) and the linearity row at seven corners in both
       variants; tests/test_laws.py holds the fit to a hand calculation (0.28 % weighted,
       3.51 % unweighted), and tests/test_rate_bench.py feeds the same rates to the bench's
       figures and to the prediction and gets the same number.
   * - R2
     - With 1 nF on IN the loop settles with τload = 5 µs, so OUT is still above VTH after an
       event and the timing fires bursts at 20 MHz. A 3-interval count read 1 µA 14 to 20
       times too high.
     - high
     - The timing never fires sooner than 1/ceiling after the last event. The rate bench
       carries the input load, waits 10·τload and measures over at least 20·τload between
       events that follow a full spacing.
     - The rate bench with the load at every current, and tests/test_rate.py: a train of
       bursts of 7 and 8 events gives its true rate only over matched windows. The lead-in
       of one burst was not always enough (see C2 below).
   * - R3
     - A 40 µA tail moves 0.4 pC in 10 ns, but the beam-loss dump must move 1.5 pC, so only
       0.74 pC of the 1 pC Qref arrived (−26 %).
     - high
     - The dump step is sized as Qref·(1 + CL/Cf)/I_slew + 5·τ0 + 7·Ron·Cref, about 95 ns
       for the beam-loss channel, and every step fits within 1/ceiling.
     - The sizing (aalvane/sizing.py, tests/test_sizing.py) computes the dump step with the
       law and refuses a request whose event does not fit 0.8 of 1/ceiling: 162.6 ns of
       183 ns in 500 ns for the beam-loss channel, 60.0 ns of 80 ns in 100 ns for the area
       monitor. qref_fc and qref_noload_fc from the rate bench, with and without the input
       load, against their predictions in the agreement check.
   * - R4
     - A slow dump switch delivers the same short charge in every event. That is a gain
       error, which the fitted line absorbs, so the linearity row could not catch it.
     - high
     - The planted fault slows the recharge switch instead. Its shortfall grows as the idle
       time shrinks, so the count rate bends.
     - The injection_switch_slow fault entry on spec:linearity in `signoff run` of both
       variants, and the sensitivity runs of study/recharge_switch.py (doc/integrator.rst,
       section "Slow recharge switch").
   * - R5
     - Rows are simulated on the netlist extracted from the GDS. A fault planted in the
       netlist writer alone never reaches the GDS, so the row is unchanged and LVS fails
       instead.
     - high
     - The netlist writer and the layout generator read one device list per variant
       (build/VARIANT/devices.json). Circuit faults patch its source and rebuild both views.
       T-switch middle nodes are labelled in the cell.
     - The cascode_shorted fault entry: its patch merges the OTA's output-branch cascode
       nets in aalvane/sizing.py, make rebuilds the device list, the netlist and the GDS,
       and spec:ota_gain fails in `signoff run` of both variants. Every T-switch middle node
       of the integrator is labelled in its top cell. The tie faults patch the sizing to
       draw the reset T-switch in place without its tie; the clamp row catches them, and
       the leakage row cannot (R7 and B3).
   * - R6
     - Channel 2's injector could only push charge into its own IN. Joined to channel 1 it
       drove OUT below its swing in three events, and channel 1 never counted.
     - high
     - The injector has a CAL_OUT port with its own T-switch and an INJ_CAL phase. Its
       bottom plate idles at VREFH and steps down, so each event pulls Qref out of the
       other channel.
     - Not built yet: the cal bench and the calibration_ratio row.
   * - R7
     - Driving every control low also releases INJ_TIE, which floats the Cref top plate. A
       clean design would read 700 mV to 900 mV on the 100 mV clamp row.
     - medium
     - A T-switch is off when its series devices are open and its tie is closed. The
       leakage bench holds RST low and the injector idle.
     - The integrator's T-switches tie their middle nodes while EN is low, and MTIE ties the
       Cref top plate while INJ_TIE is high. The dc and loop benches hold INJ_TIE high and
       the other phases low. The leak bench (benches/leak.sp) holds RST, INJ_DUMP and
       INJ_CAL low and INJ_TIE high, and its deck says so. On the clean design the vds_clamp
       row reads under 1e-8 mV at the five corners of both variants; with the reset tie
       removed it reads 645 mV (beam-loss) and 820 mV (area monitor), and
       tswitch_tie_removed_clamp fails in `signoff run` of both variants.
   * - R8
     - A bench printing SI values under a name with a unit suffix is read 15 decades off, or
       refused for a missing prefix.
     - medium
     - Every bench computes in SI and prints each figure in the unit its name carries. The
       sheets convert once, from the suffix.
     - The ac, dc and loop benches print gain_db, ugf_mhz, idd_ua, offset_mv and pm_deg in
       those units. aalvane/sheets.py converts from the suffix, and tests/test_sheets.py
       holds qref_fc = 1000 against 1e-12 C written out in the test. The leak bench prints
       sum_leak_fa and clamp_vds_mv in fA and mV. The measured sheet converts signoff's values
       from the same suffixes, and tests/test_sheets.py holds 1.00765 fA from a sign-off run
       to 1.00765e-15 A.
   * - R9
     - With VTH at 2.0 V the first count after reset needs 3.2 pC, which is 32 windows of
       100 s at 1 fA.
     - medium
     - VTH is set per variant to VCM + Qref/Cf + I·Td/Cf at 1 µA plus 25 mV.
     - The sizing sets VTH by the law (1.4811 V and 1.2860 V), with a hand calculation in
       tests/test_sizing.py, and fills it into the benches. first_event_us from the rate bench
       at 10 nA with the load against Cf·(VTH − VCM)/I + τload, in the agreement check and by
       hand in tests/test_rate_bench.py.
   * - R10
     - The per-device coefficient was used for the whole input pair, so a 75 µm/1 µm pair
       was predicted at 0.52 mV where the Monte Carlo gives 0.73 mV, and the NMOS sinks
       were left out.
     - medium
     - σ² = 2·(Ap²/WLp + (gm_n/gm1)²·An²/WLn + (gm_m/gm1)²·Ap²/WLm) with Ap = 4.5 mV·µm
       and An = 7 mV·µm per device.
     - The prediction sheet gives 0.968 mV for the sized OTA, and the dc bench's 40-run
       Monte Carlo on the extracted integrator reads 0.957 mV (beam-loss run) and 0.861 mV
       (area-monitor run), both within 12.4 %. The schematic netlist of the first hand
       sizes read 1.15 mV against 0.88 mV extracted, because the kit draws one 3 nm length
       error for a whole multi-finger device, so the agreement check holds the prediction
       to the extracted run, within 20 %, after every sign-off.

Cases from the second review
----------------------------

These two cases were found by reading the plan and the specification. Both concern the
neighbour block, which is not built yet. The junction figure of S1 was simulated with
study/junction_leak.sh: one 4 µm HV NMOS diffusion at 1.2 V leaks 1.87 fA (tt) to 1.91 fA
(ff) at 27 °C, so seven of them give 13 fA. Nothing else of either case was simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The padleak bench measures with the mux off. In use the detector switch is on, so
       both diffusions of its outer and inner devices, its tie and the inner diffusions of
       the two unselected switches all sit on the signal path: seven junctions at about
       1.9 fA each, or 13 fA before the pad diodes, against the 10 fA row. With the mux off
       the bench sees one outer diffusion and the pad diodes.
     - medium
     - The padleak bench selects the detector, holds the path at VCM and measures the total
       current into the connected pad, mux and output node, then repeats this with the
       leakage-reference channel selected.
     - Not built yet: the padleak bench and the pad_mux_leakage row. Listed as
       aalvane:miss:padleak_mux_on.
   * - S2
     - In SG13G2 a dantenna is an n+ diode in the p-substrate, so its anode is VSS and can't
       be bootstrapped to VCM. Tying it to the guard node would short the follower to
       ground, and a reversed dpantenna puts its n-well junction on the femtoampere node.
       The bootstrapped protection then has no negative clamp.
     - high
     - The positive clamp stays a dpantenna. The negative clamp becomes an n+ diode in an
       isolated p-well tied to the guard node, proved clean in DRC and LVS before the pad
       is designed.
     - The pad protection cell (doc/pad_protection.rst). The isolated p-well can't be
       extracted, so the negative clamp is an HV NMOS with drain and source on PROT, listed as
       aalvane:miss:isolated_pwell_clamp.

Found while building the pad protection
---------------------------------------

The plan's clamps hold only at the size that carries 1 mA. At least size the kit's models give
the dpantenna 7.0 V at 1 mA (5 µm square, from the card's series resistance of
1.7 × 10⁵ Ω µm² and knee current of 0.3 µA per µm²) and a 0.3 µm NMOS −11.4 V, far past the
devices on PROT. The tool therefore sizes each clamp from a table of the kit's models at 1 mA
for every sign-off corner: MGUARD 16 × 10 µm, DPOS 25 µm square, MNEG 3 µm. DPOS is bootstrapped,
so its size costs nothing in use. MNEG's two diffusions cost about 2.8 fA at tt and 27 °C.

The plan's 0.50 fA for the NMOS with drain and source on PROT counts one diffusion. Both read
1.01 fA (study/clamp_candidates.md).

signoff's extraction gives MNEG's source the area of the dpantenna's anode on the same net, so
the extracted clamp bench reads about 40 fA of leakage on PROT where 3 fA is drawn. The
schematic run of the same bench stands in (doc/pad_protection.rst, Extraction of PROT).

Found on the integrator's output
--------------------------------

The loop's phase margin holds only with the 2 pF on OUT that the sizing assumes, because that
load sets the dominant pole. The integrator's pin table and the OTA's Conditions now say so.

Review of the sized block
-------------------------

The sizing tool changed the plan in its details: the injector's top-plate tie MTIE and its two
T-switches, one T-switch size per variant from the fit, Cf at 41 units from the gm1 rule, five
nanosecond steps with an event of at most 0.8 of the spacing, and a supply current counted
without IBIAS. A third review read only the requirements, the plan and a note of these
changes, and ran its own ngspice decks of the injector with the kit's models (Cref ideal, IN and
CAL_OUT held at 1.2 V by sources, controls as PWL sources). It did not run the OTA, the mux or
an extracted netlist. It recomputed Cf, Qref, VTH, τ0, τload, the slew current, the supply
current and the input headroom and found them sound, measured the switch Ron and leakage
within a few per cent of the fit, and found these four cases.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - In the area monitor the charge that MTIE releases onto the floating top plate reaches
       IN and CAL_OUT with the same sign, so it counts twice in the calibration ratio. With
       control edges of 0.1 ns the ratio errs by −2.7 % at ss and 85 °C (−2.5 % at tt)
       against the 1 % row, −1.4 % with 0.3 ns and −0.6 % with 1 ns. A 1 µm MTIE turns it to
       +3.1 % to +4.1 %, so the 1 ns pass is a cancellation that the sizing does not control.
       The beam-loss channel reads −0.5 % at worst.
     - high (area monitor)
     - Not fixed yet. The sizing needs a switch-charge term per event with a budget on the
       ratio, and the block should set its own edges on INJ_TIE, INJ_DUMP and INJ_CAL with
       internal buffers, so the figure does not hang on the bench's edge time. A half-width
       dummy on IN did not help in the review's runs (−3.0 %).
     - Not built yet: a one-event injector charge bench at 0.1 ns and 1 ns edges, and the
       cal bench. Listed as aalvane:miss:injector_charge_edges.
   * - B2
     - gm1 of the drawn pair falls from 295 µS at tt to 257 µS at ss and 85 °C, where the
       summing-node error at 1 µA is 5.8 mV, 0.58 % against the 0.5 % curvature budget. The
       linearity row still holds (near 0.3 % against 1 %).
     - low
     - The agreement check will compare linearity_pct at tt, where the prediction's gm1
       holds. Predicting each corner with its own gm1 is left for the rate bench.
     - The rate bench measures linearity at all seven corners, and the agreement check
       compares it at tt. The corners are not predicted one by one.
   * - B3
     - The three T-switches share one cell, so a patch that drops the tie from that cell
       drops the ties of the dump and calibration switches too, and the tie fault tests more
       than the reset switch that it names.
     - low
     - The tie fault patches the reset instance only (the sizing can give it its own cell
       under the patch).
     - The patch tests/faults/tswitch_tie_removed.patch draws the reset T-switch in place
       in the integrator without MT; the dump and calibration switches keep the shared cell
       and their ties (tests/test_leak.py applies it to a copy and reads the device list).
       Its leakage entry stays open as frontend:faults:tswitch_tie_removed: the summing node
       gains about 0.6 fA (beam-loss) and 0.8 fA (area monitor) against the 20 fA row.
   * - B4
     - The area monitor's two 2.05 µm inner devices leak about 2.0 fA at 27 °C (9.1 fA each
       at 85 °C), as much as its least current of 2 fA. The width comes from adding the OTA's
       settling and the switches' end to end, although with the 100 pF load they settle
       together and a 1 µm switch would fit.
     - low (no row)
     - Kept. The leakage row is met with margin, and the leakage-reference channel of the
       neighbour block is there to subtract it. Budgeting the two settlings side by side is
       left for a later sizing change.
     - The leak bench reads 1.97 fA to 2.00 fA for the area monitor's summing node over the
       five corners at 27 °C, and 17.1 fA to 18.2 fA at 85 °C (doc/tswitch.rst).

Review of the count-rate bench
------------------------------

The count-rate bench departs from the plan in its method. It takes the rate between
comparator crossings interpolated from OUT, not between digital event starts, because the
comparator is only seen at analog time points. With the input load a window may start at any
burst after the first, its end states must hold within 1 % of I·T of each other, and that
charge is credited to the window. RST falls through a PWL source, not a bridge. The 2.6 µA
point continues the 1 µA run and is counted as a train held at the ceiling. A fixed-rate
study (study/fixed_rate.py) found that the charge per event lies above Cref·Vref because of
the wiring between the TOP and BOTTOM nets (36.1 fF and 29.6 fF), not because of switch
charge, which is small and negative. One review read only the requirements, the plan and a
note of these changes, and checked them with an event-level numpy model of the loaded loop
(no ngspice run of the block). Its six cases:

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - One sweep of the rate bench costs about 33 CPU minutes over both variants and seven
       corners, and the slow recharge fault runs the row again, so CI would come to about
       80 CPU minutes standalone against the plan's 50.
     - high
     - The loaded windows lost their slack and tight match (C2), and a loaded run is planned
       as its lead-in burst, 20·τload and an end burst (4·τload for the two bursts). The
       fault's entry still runs the whole bench. The bench now merges the extracted
       netlist's parallel fingers and capacitor units, which halves the CPU time (D3 below).
     - The CPU time per run that the bench prints, and the cost paragraph of the count-rate
       section in doc/integrator.rst (53.7 CPU minutes for .ci/run of commit f5da594 on two
       cores, faults included).
   * - C2
     - A match of 0.02 % of I·T between the two ends of a loaded window asks IN to repeat
       within 20 µV, but IN at burst starts alternates by 0.1 mV to 0.5 mV and may change
       regime (bursts of 6 then 5 events after 87 µs at ff in the beam-loss channel), so runs
       had to be repeated longer or failed.
     - high
     - The match is 1 % of I·T, and the charge (Cf + Cload + Cin)·ΔV_IN that the two ends
       hold apart is credited, N/(T + ΔS/I). A run still too short is repeated 1.5 times
       longer, at most twice.
     - tests/test_rate.py: a window 0.88 % out of balance gives the true rate once credited,
       and the match is tested just inside and just outside.
   * - C3
     - In the review's model the slow recharge switch lowers the charge at 1 µA, which
       cancels the growth from the ramp error, so the unloaded sweep reads straighter
       (0.15 % and 0.10 %). Only the loaded bursts show the fault, 8.1 % in the area monitor
       and 1.0 % to 1.1 % in the beam-loss channel, which a faster corner would miss.
     - high
     - For the fault's issue: a second entry that compares the charge of a burst's second
       event with its first at 10 nA with the load, which the model moves by −7 % and −29 %
       under the fault against −0.1 % and −0.2 % clean.
     - The fault is planted, and the linearity row catches it in both variants through the
       loaded sweep, as the review expected, so the second entry was not built. At tt the
       beam-loss unloaded sweep reads straighter under the fault (0.284 % against 0.322 %),
       and its loaded sweep reads 1.30 % (study/recharge_switch.py).
   * - C4
     - The linearity_2u6 prediction takes Qref = Cref·Vref, but the extracted area monitor
       moves 227.5 fC per event, so 2.6 µA asks 11.4 MHz of its 10 MHz ceiling, not 13 MHz,
       and the row reads about 10 % against the predicted 16 %. Above about 258 fC per event, 2.6 µA
       would no longer reach the ceiling, and the held-train rule would not apply.
     - medium
     - Listed as aalvane:miss:agreement_area_monitor_rate_linearity_2u6_pct. The prediction
       needs the TOP wiring, which the tool cannot know before layout.
     - The agreement check at tt.
   * - C5
     - The linearity law misses the area monitor's curvature: the charge grows 0.64 % from
       100 nA to 1 µA against the law's 0.45 %, so 0.360 % is measured against 0.276 %.
     - medium
     - The ramp error acts on all of TOP's capacitance and OUT couples onto TOP during the
       dump, and neither is in the law. It was listed as
       aalvane:miss:agreement_area_monitor_rate_linearity_pct until the merged bench read
       0.305 % (D3).
     - tests/test_fixed_rate.py holds the sense of the growth against a fixed-rate transient
       of the extracted beam-loss block.
   * - C6
     - A switch to 2.6 µA that lands in a gap starts the held train some spacings late, and
       16 spacings left the held tail short of twice the longest burst at 6 to 9 of 24
       switch phases in the review's model.
     - medium
     - The run goes on for 24 spacings after the switch.
     - The 2.6 µA points of every corner read held in the sign-off runs.


Review of the slow recharge fault and the merged bench
------------------------------------------------------

The slow recharge fault was planted as the issue defines it: MLOW takes the least length whose
7·Ron·Cref at tt exceeds the 1 µA period, with Ron from the T-switch fit, which holds Ron with
the source at VCM. The kit's PCell stops at 10 µm, so the sizing draws a long MLOW as a stack
of equal devices in series under one gate. To fit the fault into the CI budget the rate bench
merges the extracted netlist's identical parallel devices before it simulates, and an
unloaded train that bursts or is held at the ceiling is now measured instead of refused. One
review read only the requirements, the plan and a note of these changes, and checked them
with its own ngspice decks of single devices and stacks and with numpy models (no run of the
extracted block). Its six cases:

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The fault's length follows the fit's bias, not MLOW's. With the source at VREFL
       (0.5 V) the stack's Ron is 85.1 kΩ, not 143 kΩ, and the stack's own channel
       capacitance (0.38 pF and 1.66 pF, 8.3·Cref in the area monitor) slows it. In the
       review's transient of the recharge path the planted stack settles to e⁻⁷ in 738 ns
       against the 1 µs period in the beam-loss channel (only ss at 85 °C exceeds it), and
       in 691 ns against 200 ns in the area monitor. The law's shortfall figures describe an
       ideal resistor, not the planted device.
     - high
     - Kept as defined, because the fault's definition is the issue's and the plan's. The
       sensitivity table gives the row's figure against MLOW's length at tt, so the length
       at which the row starts to catch a slow switch is read from simulation of the
       extracted block, not from the law. The law's shortfall stays beside it as the law's.
     - study/recharge_switch.py and its table in doc/integrator.rst. No bench of the
       recharge path's own settling was written.
   * - D2
     - The first rule for a bursty unloaded train took any window between two burst starts,
       so bursts of 2 and 3 events alternating could read one burst, −11 % or +9 %. A single
       long burst at the end of a run could be taken as held.
     - medium
     - A bursty unloaded window must hold three bursts at least, as under the load. A tail
       counts as held only when OUT ends higher at its last event start than at its first
       counted one. OUT runs away only while the injector falls behind, and every burst of a
       balanced loop ends with OUT below where it began. A strict rise at every event was
       tried first and failed the area monitor's faulted 300 nA run, where OUT dips 3 mV at
       the first gap and then runs to the rail. The same rule now serves a loaded run that is
       held. The bench prints bursting_CURRENT_SWEEP, the events of each run's own window that
       follow the one before by the spacing.
     - tests/test_rate.py: a bursty unloaded train over whole bursts, too few bursts, a held
       unloaded and a held loaded train, a train held from its first event, a long burst
       whose OUT falls, and the held rule against the longest burst in both orders.
   * - D3
     - The merge is exact, so the 0.052 % that it moved the area monitor's unloaded 1 µA rate
       (its linearity from 0.360 % to 0.305 %) is the solver's error at ngspice's default
       tolerances.
     - medium
     - study/rate_accuracy.py runs the unloaded sweep at tt on both netlists at the default
       tolerances and at reltol = 1e-4 with a fifth of the step. At the tight tolerances the
       two netlists agree within 0.01 % at every current, and the area monitor's figure is
       0.394 % (merged) and 0.392 % (whole). At the bench's tolerances it reads 0.305 % and
       0.352 %. reltol = 1e-4 alone gives 0.388 % and costs 1.5 times the CPU. The beam-loss
       channel reads 0.322 % merged at both tolerances. The bench keeps the default
       tolerance, because 1.5 times its cost does not fit the budget with the fault, and the
       error is under a tenth of the 1 % limit. The loaded 1 µA rate of the area monitor
       moves by 0.34 % with reltol (4430.4 kHz to 4415.4 kHz), between its two burst regimes
       (aalvane:miss:rate_tstep_area_monitor). Note that the area monitor's linearity now
       agrees with its prediction (0.305 % against 0.276 %), so its listed agreement miss was
       removed, but the converged figure of about 0.39 % would stand 29 % from it. The
       agreement rests on the solver's error, and the law's missing TOP wiring (C5) still
       stands. Run again on the build of commit 071fd31, with the guard ring and the router,
       the area monitor reads 0.344 % (merged) and 0.349 % (whole) at the bench's
       tolerances, 0.365 % and 0.366 % at the tight ones, and 0.363 % with reltol alone at
       1.5 times the CPU. The tight figure stands 24 % from the prediction, so the agreement
       at 19.8 % still rests in part on the solver's error.
     - study/rate_accuracy.py; tests/test_netlist.py (sets that differ are kept apart, swapped
       ends merge, garbled devices fail) and tests/test_rate_bench.py (the merged and whole
       netlists give the same 300 nA rate within 0.05 %, mismatch headers refused).
   * - D4
     - The fault runs the whole bench again at seven corners, and the CI budget was not shown.
     - medium
     - The CPU time per run is printed by the bench and summed per variant in the cost
       paragraph of doc/integrator.rst. A run whose OUT passes UTP by 0.5 V before the switch is stopped there and must
       read held. The clean block stays within 0.17 V of UTP at every corner, and the stop
       took the area monitor's faulted tt corner from 245 s to 95 s of CPU with the same
       figures.
     - The cost paragraph of doc/integrator.rst: 13.3 and 8.2 CPU minutes for the fault's
       runs, 30 min 39 s of wall time on two cores for the whole of .ci/run.
   * - D5
     - Fitting from the printed points may not make the fit's text reproducible if the solver
       itself differs between machines.
     - low
     - Kept. The rebuilt check still compares the text, so a difference fails CI loudly.
     - signoff's rebuilt check in every run.
   * - D6
     - No fault figures were given per variant, sweep or corner.
     - low
     - The sign-off report's fault figures and the sensitivity runs are given in
       doc/integrator.rst.
     - doc/integrator.rst, section "Slow recharge switch".

Coverage of the count-rate findings
-----------------------------------

The plan's own review (the design-review document of the plan) named these findings for the
count-rate bench. Each is now covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 8 37 55

   * - Finding
     - What it asked
     - Covered by
   * - R1
     - Linearity as the worst deviation from a line fitted with relative weights
     - tests/test_laws.py (0.28 % weighted and 3.51 % unweighted for a known curvature), and
       tests/test_rate_bench.py (the same rates through the bench's figures and the
       prediction give the same linearity). The linearity row at seven corners in the
       sign-off runs of both variants.
   * - R2
     - The timing never fires sooner than 1/ceiling, and the bench measures with the load
       over 20·τload
     - The loaded sweep at every current and corner, with bursting_CURRENT_load printed per
       run. tests/test_rate.py: the 7/8 burst train, windows cut inside a burst, the match
       and the held tail.
   * - R3
     - The dump step sized to settle Qref·(1 + CL/Cf) through the OTA
     - tests/test_sizing.py and the agreement check of qref_fc and qref_noload_fc at tt
       (within 3.0 % and 2.9 % in the beam-loss channel, 11.3 % and 11.6 % in the area
       monitor), and tests/test_rate_bench.py (the charge per event at 1 µA within 2 % of
       (Cref + wiring)·Vref from the netlist).
   * - R4
     - A slow recharge switch, not a slow dump switch, as the planted fault
     - The injection_switch_slow fault on spec:linearity in both variants' sign-off, and
       study/recharge_switch.py (doc/integrator.rst, section "Slow recharge switch").
   * - R9
     - VTH set so that the first count needs little more than one Qref
     - The agreement check of first_event_us at tt, and tests/test_rate_bench.py (the first
       event at 10 nA within 3 % of Cf·(VTH − VCM)/I + τload with the netlist's Cf).
   * - N1
     - Every current with and without the load; linearity_pct the worse sweep, predicted
       from the unloaded law
     - The bench's two sweeps at every corner, and the agreement check of linearity_pct at
       tt. linearity_load_pct is printed and stated as not predicted.
   * - N2
     - The rate bench and its fault within the CI budget, made cheaper to simulate, never
       shorter to measure
     - The merged netlist (tests/test_rate_bench.py holds the merged and whole netlists to
       one rate), the CPU time that the bench prints per run, and the cost paragraph of
       doc/integrator.rst.
   * - N3
     - first_event_us measured from a join that moves no charge
     - The ideal follower in benches/rate.sp and the test of the first event above.
   * - N4
     - A ring check that holds the generator's own rule, so the clean layout passes
     - The ring check (aalvane/checks/ring.py) passes both variants in make check, and the
       guard_ring_deleted fault makes it fail in both sign-off runs; tests/test_ring.py holds
       a gap, an IN diffusion outside and IN crossing on Metal3 each one grid step past the
       rule, and IN leaving on Metal4 as a pass.
   * - N5
     - The unmet stretch row under a project key, with the prediction held at the ceiling
     - aalvane:miss:linearity_2u6_ceiling in signoff/pending, and the agreement check of
       linearity_2u6_pct (met in the beam-loss channel, listed for the area monitor).

Review of the placement
-----------------------

The layout generator's first part placed the block in bands of two rows about their routing
channels, drew the OTA's input pair, sinks, load mirror and cascodes in common centroid with
dummy fingers, and put Cf and Cref in one array with a ring of dummy units (doc/layout.rst).
To let the pairs share a centroid the sizing now gives every matched device an even finger
count and Cf an even unit count (42 units for 41). One review read only the requirements, the
plan and a note of these changes, with short calculations of its own (no simulation). Its
eight cases:

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The ratioed bias mirrors (MNB1 to MN1 and MN2, MPB1 to MP0, both 1:4) are drawn whole in
       the lowest band, about 100 µm from the sinks, and not in common centroid. A 1 % error in
       each of the sink and tail ratios moves the 20 µA folded branch by 3 %, and with it the
       slew current that sets the dump step. A gradient of 1 mV/mm over 100 µm costs only
       0.1 %, but edge and finger-width errors are systematic and no row sees them.
     - high
     - Kept for now, because the placer matches pairs of equal finger counts only, as the
       placement rule asks. The mirrors need unit fingers of one size with the reference at the
       middle of the rows (A B B A C A B B A), which is a placer of more than two members.
     - aalvane:miss:bias_mirror_centroid in signoff/pending, and the xfail test of tests/test_sizing.py that every current mirror of the OTA is matched.
   * - P2
     - The centroid check reads centroids only. AAAAAAA BBBBBBB over BBBBBBB AAAAAAA reads an
       offset of zero, yet leaves 49 times the x·y moment of ABBA. A rotated finger or two
       swapped drain straps keep their box centres and pass LVS.
     - medium
     - Kept as the check's definition. The placer draws only ABBA over BAAB and only upright
       units, and the fault of a whole member on each side is caught by the centroid alone.
       A check of second moments and of orientation would be a new check.
     - Named in doc/layout.rst (section Checks) as what the check reads.
   * - P3
     - A check that has nothing to check passes: a lost group or a lost unit is not seen.
     - medium
     - The check now counts each member's and each dummy's units against the device list's
       fingers and multiplier, and fails a device list without a matched group. The sizing's
       test holds the OTA's list of matched groups.
     - tests/test_centroid.py (a unit too few, one too many, a dummy count that differs) and
       tests/test_sizing.py (the matched groups, their even fingers and their dummies).
   * - P4
     - The sign-off figures of the note came from a layout with the array at the bottom, not
       level with the top band.
     - medium
     - Every row was measured again by .ci/run on the final commit.
     - The closing note of the issue, and the figures in doc/ota.rst and doc/integrator.rst.
   * - P5
     - The bands leave no room for the guard ring that the next part draws around the input
       pair (band 3), the switches' inner devices (band 4) and IN's Metal3.
     - medium
     - The guard ring's change stacks the bands with room for a side of the ring between
       them, and every row was measured again.
     - doc/layout.rst (section Guard ring) and the figures of doc/integrator.rst.
   * - P6
     - LVS of the dummies is asserted, not shown: a deck that dropped shorted devices in both
       views would pass with every dummy deleted.
     - low
     - The centroid check now fails a dummy whose unit count differs from the device list, so
       a layout without its dummies fails make check. Magic extracts the 46 dummy units of the
       area monitor as cap_cmim devices on VSS.
     - tests/test_centroid.py, and doc/layout.rst (section Dummies).
   * - P7
     - Which plate of Cf is IN was not stated. Cref's TOP crosses Cf on TopMetal2 (about
       2 fF to IN) and BOTTOM runs under the array on Metal4 (about 6 fF).
     - low
     - IN is Cf's top plate, so BOTTOM faces OUT, not IN, under the array. Stated in
       doc/layout.rst. The extracted netlist holds both couplings and the rate rows see them.
     - The rate bench on the extracted block.
   * - P8
     - The plan's area and sizes are out of date: the block is 30,075 µm² and 31,488 µm², and
       the note did not say whether the cascodes kept their width.
     - low
     - The cascodes keep their total width (24.80 µm and 40.38 µm). The datasheets give the new
       sizes and areas. The plan is a locked file and was not edited.
     - doc/layout.rst, doc/ota.rst and doc/integrator.rst.

The review also checked the even Cf: at 42 units Qref/Cf is 0.238 V and Ilin·Td/Cf 11.9 mV, both
within their rules, and a bowl gradient of 1 %/mm² moves the Cf:Cref ratio by about 8 ppm in the
concentric array.

After the review the slow recharge fault stopped being caught in the area monitor: with the new
sizes its loaded sweep was held at the ceiling at every current at three corners, a flat line
that the rate bench refused as a sweep whose slope is not positive, and a refusal is no catch. A
loaded line less than half as steep as the unloaded one no longer counts the current, so the
bench now holds such a sweep to the unloaded sweep's line (tests/test_rate.py: a held flat sweep
against a hand value, loaded lines at 0.51 and 0.49 of the unloaded slope, and a falling
unloaded sweep refused).

Review of the guard ring and the router
---------------------------------------

The layout generator's second part rings the summing node's two bands with a ptap1 guard ring
and routes every net with our own grid router on Metal1 to Metal4, in place of the one track
per net and channel (doc/layout.rst). One review read only the requirements, the plan and a note
of these changes, with its own calculations from the kit's rule and extraction decks (no
simulation). Its findings:

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - If IN's label went on its longest Metal3 run, as for the other nets, IN's pin would lie
       inside the ring on Metal3, and a chip-level tool would join IN there, below Metal4.
     - medium
     - None needed: the note left out that IN's label and pin shape go on Metal4 at the top
       edge of the block, 1.8 µm above the ring. The other ports' pins at the block's edge are
       for the LEF abstract.
     - tests/test_layout.py (IN's label on 50/2); aalvane:next:lef in signoff/pending.
   * - Q2
     - Nothing bounded the coupling of the switching nets onto the T-switches' middle nodes and
       TOP. A control wire run beside the dump switch's middle node adds up to Cx·3.3 V to
       every event: 0.3 fF is 1 fC, the area monitor's share of the calibration row.
     - medium
     - The device list names quiet nets (each T-switch's MID, the injector's TOP). The router
       takes them right after IN, and another net pays ten track pitches for a node beside
       their wires. Extracted coupling to the switching nets: Xdump_MID 19.0 fF before the
       router, 1.3 fF now; Xreset_MID 31.3 fF and 2.7 fF; TOP, BOTTOM apart, 3.8 fF and
       2.9 fF (beam-loss; the area monitor alike). A first version of the router without
       them had put INJ_DUMP beside TOP (4.4 fF).
     - tests/test_router.py (a quiet net kept a track away, and passed beside where there is
       no other way), tests/test_devices.py (the quiet field), doc/layout.rst (the coupling
       tables). The injector's own δ is the calibration bench's, not built yet.
   * - Q3
     - The deleted-ring fault tests one clause of the ring check only: a check that read the
       ring's PCell instances or its Metal1 would miss a missing corner, and an untied ring or
       an IN shape outside would pass unless tested.
     - medium
     - The check reads the merged ptap geometry, so a missing corner square is a ring with a
       gap. Every other clause has its own case with a shape one grid step (5 nm) past the
       limit. The fault's ``says`` is the check's own message, so a build that writes no GDS
       does not count as a catch.
     - tests/test_ring.py: a 5 nm gap, a diffusion 5 nm outside and one 5 nm over the band,
       IN over the ring on Metal3 (one side and both, in both orders), the ring on VDD, with
       no contact and unlabelled, two rings in both orders, two holes.
   * - Q4
     - The check passed on an empty set: a net that reaches no device (a label on the wrong
       layer, a connectivity layer left out) holds nothing outside the ring.
     - medium
     - The check fails when the net reaches no diffusion and no gate. A label of another
       spelling fails as a net that no shape is labelled with.
     - tests/test_ring.py (IN labelled on its Metal4 way out alone, and no IN label).
   * - Q5
     - The generator's second and third attempts, with spare tracks, widen the ring and were
       not run; a ptap1 size written before routing would then fail LVS.
     - low
     - signoff's LVS takes ptap1 as a wire, so no ptap size is compared. A test makes the
       router refuse the first attempt and checks that the channel grows by two tracks and
       that the ring check passes. DRC and LVS were not run on such a build.
     - tests/test_layout.py (a refused first attempt, and a net refused at every attempt
       that writes no GDS).
   * - Q6
     - The note gave IN's couplings for the beam-loss channel only, and no row figures.
     - low
     - Both variants are in doc/layout.rst, and every row was measured again at every corner.
     - doc/layout.rst (section Summing node), doc/integrator.rst.

The review also worked through cases that hold: the ring sits at the substrate's potential, so
it moves neither the junction leakage of the switches' inner devices nor their bias, and
neither Magic nor ngspice models what it collects (Q7). IN's smaller capacitance raises the
feedback factor while integrating and changes the charge per event by a constant only (Q8).
The wire widths, reaches, spacings, via enclosures and least areas of the router keep the
kit's rules (Q9). The ring's strips, corners and spacings keep Cnt.b, LU.d1, NW.f, TGO.b and
pSD.j1 (Q10), and the note's areas recompute (Q11).

After the review the area monitor's linearity at tt came out 22.7 % from its prediction in the
sign-off run of the router's first version, against 20 % allowed. With the quiet nets it reads
0.344 % against the predicted 0.276 %, 19.8 % apart, which agrees by a thin margin. The
solver's own error at the bench's tolerances moved the same figure by more than that before
(finding D3), and the law still lacks the TOP wiring (C5). In the run of commit ea2aec4, whose
terminal stubs add 0.02 fF to TOP, it reads 0.338 %, 18.2 % apart. The rate bench of commit
2de98be leaves the dummies out of its netlist, which changes only the solver's rounding, and
there it reads 0.374 %, 26.1 % apart, so the figure is listed again as
aalvane:miss:agreement_area_monitor_rate_linearity_pct.
