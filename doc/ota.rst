OTA
===

The OTA (cell ``ota``) is the integrator's amplifier: a PMOS-input folded cascode built of
3.3 V devices only, with a single-ended output and a low-voltage cascode PMOS mirror as the
load. One external 10 µA current into IBIAS sets every bias. A diode MNB1 takes it, the NMOS
sinks mirror it 4:1, and three more 10 µA branches make the tail gate (VBP) and the two
cascode gates (VCN, VCP) from long diode-connected devices.

The sizes are set directly in cells/devices.yaml until the sizing tool fills the same list.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - INP
     - input
     - non-inverting input, VCM in the integrator
   * - INN
     - input
     - inverting input, the summing node
   * - OUT
     - output
     - single-ended output
   * - IBIAS
     - input
     - bias current in, 10 µA into a diode-connected NMOS
   * - VDD, VSS
     - supply
     - 3.3 V and ground

Conditions
----------

VDD is 3.3 V, INP sits at VCM = 1.2 V, IBIAS is 10 µA drawn from VDD, and OUT carries
2 pF. The seven corners are tt, ss, ff, sf and fs at 27 °C, ss at 85 °C and ff at −40 °C.

Operating point
---------------

.. list-table::
   :header-rows: 1

   * - Branch
     - Devices
     - W/L (µm), fingers
     - Current at tt
   * - input pair
     - MP1, MP2
     - 144/1, 16
     - 20.5 µA each
   * - tail
     - MP0
     - 40/2, 4
     - 40.9 µA
   * - sinks
     - MN1, MN2
     - 48/4, 8
     - 39.4 µA each
   * - NMOS cascodes
     - MN3, MN4
     - 24/1.2, 4
     - 19.0 µA each
   * - PMOS mirror
     - MP3, MP4
     - 32/1.5, 8
     - 19.0 µA each
   * - PMOS cascodes
     - MP5, MP6
     - 40/1, 8
     - 19.0 µA each
   * - bias
     - MNB1 to MNB3, MPB1, MPB2, MNC, MPC
     - 12/4, 10/2, 2/4, 4.5/4
     - 10 µA per branch

The currents and the following margins come from schematic-level operating points at the
seven corners, run while the OTA was sized and not kept as a bench. Every device keeps at
least 147 mV of Vds − Vdsat at every corner. The tightest are the sinks at ff_cold, MP5 at
ss_hot and the mirror at ff_cold. gm1 is 308 µS at tt and 267 µS at ss_hot, where it falls
short of the plan's 300 µS. The gain stays at or above 70 dB for OUT from 0.60 V to 2.70 V
at tt and from 0.68 V to 2.64 V at ss_hot, which is narrower than the plan's 0.5 V to 2.8 V.
The integrator only needs 1.2 V to about 1.5 V. Wider sinks would reach 0.5 V at the cost of
offset.

Figures
-------

These figures were printed by ``signoff run signoff/frontend.toml -D variant=beam_loss`` on
the netlist extracted from the GDS (Magic, capacitance only), by .ci/run on a clean clone
of main on 2026-12-19.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Least
     - Greatest
     - Bench
   * - DC gain (gain_db)
     - ≥ 70 dB
     - 83.68 dB (fs)
     - 83.99 dB (sf)
     - benches/ac.sp
   * - unity-gain frequency (ugf_mhz)
     -
     - 20.2 MHz (ss_hot)
     - 27.7 MHz (ff_cold)
     - benches/ac.sp
   * - open-loop phase margin (pm_deg)
     -
     - 71.5° (ff_cold)
     - 73.4° (ss_hot)
     - benches/ac.sp
   * - supply current with IBIAS (idd_ua)
     - ≤ 200 µA
     - 119.3 µA (ff_cold)
     - 119.6 µA (ff)
     - benches/dc.sp
   * - offset sigma, 40 samples at tt (offset_mv)
     - ≤ 2 mV
     - 0.88 mV
     -
     - benches/dc.sp

The ac bench closes the loop at DC only, through a 1 GH inductor, so OUT sits at VCM plus
the offset, and drives INN through a 1 F capacitor. Its phase margin is that of the open
loop with 2 pF on OUT and no gate load from INN. A follower with the same load reads a few
degrees more at schematic level.

Offset
------

The offset law of the design review gives 0.93 mV for these sizes, with gm1 = 308 µS,
gm_n = 272 µS and gm_m = 141 µS. The extracted Monte Carlo reads 0.88 mV. On the extracted
netlist every finger is a device of its own, so each finger draws its own mismatch. The
schematic netlist reads 1.15 mV over the same 40 seeds, because the kit then draws one 3 nm
length error for a whole 16-finger device, and that term does not shrink with area.

Fault
-----

The cascode_shorted fault merges F2 into OUT in the device list, which shorts MN4 in both the
netlist and the GDS. The extracted gain then falls to 47.9 dB to 48.4 dB, and the ota_gain
row fails at every corner.
