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
     - Not built yet: the rate bench, the linearity row and a unit test of the fit (0.28 %
       weighted, 3.51 % unweighted).
   * - R2
     - With 1 nF on IN the loop settles with τload = 5 µs, so OUT is still above VTH after an
       event and the timing fires bursts at 20 MHz. A 3-interval count read 1 µA 14 to 20
       times too high.
     - high
     - The timing never fires sooner than 1/ceiling after the last event. The rate bench
       carries the input load, waits 10·τload and measures over at least 20·τload between
       events that follow a full spacing.
     - Not built yet: the rate bench at 1 µA with the load, and a unit test of the rate
       extraction on a synthetic burst train.
   * - R3
     - A 40 µA tail moves 0.4 pC in 10 ns, but the beam-loss dump must move 1.5 pC, so only
       0.74 pC of the 1 pC Qref arrived (−26 %).
     - high
     - The dump step is sized as Qref·(1 + CL/Cf)/I_slew + 5·τ0 + 7·Ron·Cref, about 95 ns
       for the beam-loss channel, and every step fits within 1/ceiling.
     - Not built yet: qref_fc from the rate bench, with and without the input load, in the
       agreement check.
   * - R4
     - A slow dump switch delivers the same short charge in every event. That is a gain
       error, which the fitted line absorbs, so the linearity row could not catch it.
     - high
     - The planted fault slows the recharge switch instead. Its shortfall grows as the idle
       time shrinks, so the count rate bends.
     - Not built yet: the injection_switch_slow fault entry on spec:linearity.
   * - R5
     - Rows are simulated on the netlist extracted from the GDS. A fault planted in the
       netlist writer alone never reaches the GDS, so the row is unchanged and LVS fails
       instead.
     - high
     - The netlist writer and the layout generator read one device list per variant
       (build/VARIANT/devices.json). Circuit faults patch its source and rebuild both views.
       T-switch middle nodes are labelled in the cell.
     - The cascode_shorted fault entry: its patch renames the OTA's output-branch cascode
       nets in cells/devices.yaml, make rebuilds the netlist and the GDS, and spec:ota_gain
       must fail in `signoff run`. The tie faults are not built yet.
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
     - Not built yet: the leak bench and the vds_clamp row. The tswitch cell already ties
       its middle node to VCM while EN is low.
   * - R8
     - A bench printing SI values under a name with a unit suffix is read 15 decades off, or
       refused for a missing prefix.
     - medium
     - Every bench computes in SI and prints each figure in the unit its name carries. The
       sheets convert once, from the suffix.
     - The ac and dc benches print gain_db, ugf_mhz, idd_ua and offset_mv in those units.
       Not built yet: the sheets and their unit test (qref_fc = 1000 against 1e-12 C).
   * - R9
     - With VTH at 2.0 V the first count after reset needs 3.2 pC, which is 32 windows of
       100 s at 1 fA.
     - medium
     - VTH is set per variant to VCM + Qref/Cf + I·Td/Cf at 1 µA plus 25 mV.
     - Not built yet: the predicted time to the first event against the rate bench at
       10 nA.
   * - R10
     - The per-device coefficient was used for the whole input pair, so a 75 µm/1 µm pair
       was predicted at 0.52 mV where the Monte Carlo gives 0.73 mV, and the NMOS sinks
       were left out.
     - medium
     - σ² = 2·(Ap²/WLp + (gm_n/gm1)²·An²/WLn + (gm_m/gm1)²·Ap²/WLm) with Ap = 4.5 mV·µm
       and An = 7 mV·µm per device.
     - The dc bench's 40-run Monte Carlo and the offset_sigma row in `signoff run`. Not
       built yet: the prediction and its agreement check. On the present OTA the law gives
       0.93 mV. The extracted netlist reads 0.88 mV, where every finger is a device of its
       own, and the schematic netlist reads 1.15 mV, because the kit draws one 3 nm length
       error for a whole multi-finger device and that term does not shrink with area. The
       agreement check must therefore compare with the extracted run.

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
     - Not built yet: the pad protection cell. Listed as aalvane:miss:dantenna_on_substrate.
