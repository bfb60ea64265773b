OTA
===

The OTA (cell ``ota``) is the integrator's amplifier: a PMOS-input folded cascode built of
3.3 V devices only, with a single-ended output and a low-voltage cascode PMOS mirror as the
load. One external 10 µA current into IBIAS sets every bias. A diode MNB1 takes it, the NMOS
sinks mirror it 4:1, and three more 10 µA branches make the tail gate (VBP) and the two
cascode gates (VCN, VCP) from long diode-connected devices.

The sizing tool (aalvane/sizing.py) sizes the OTA from the gm/ID tables. The input pair sits at
gm/ID = 15 S/A so that gm1 meets the integrator's curvature budget, and each other role has its
own length and gm/ID in the tool's table. The OTA comes out the same in both variants.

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

VDD is 3.3 V, INP sits at VCM = 1.2 V, IBIAS is 10 µA from its own source, and OUT carries
2 pF, which the integrator's loop needs for its phase margin. The seven corners are tt, ss,
ff, sf and fs at 27 °C, ss at 85 °C and ff at −40 °C.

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
     - 130.90/1, 14
     - 20.5 µA each
   * - tail
     - MP0
     - 39.56/2, 4
     - 40.9 µA
   * - sinks
     - MN1, MN2
     - 48.64/4, 8
     - 39.4 µA each
   * - NMOS cascodes
     - MN3, MN4
     - 24.80/1.2, 4
     - 18.9 µA each
   * - PMOS mirror
     - MP3, MP4
     - 32.36/1.5, 4
     - 18.9 µA each
   * - PMOS cascodes
     - MP5, MP6
     - 40.38/1, 6
     - 18.9 µA each
   * - bias
     - MNB1 to MNB3, MPB1, MPB2, MNC, MPC
     - 12.16/4, 9.89/2, 2.08/4, 5.04/4
     - 10.0 µA to 10.3 µA per branch

The sizes are the tool's. The currents are from a schematic-level operating point of the OTA
as a follower at tt, run on the sizes before the common-centroid placement (pair 134.12/1, NMOS
cascodes in 3 fingers, PMOS cascodes in 5), where gm1 read 301 µS. It was not run again on the
present sizes, which differ by 2.4 % in the pair's width and by less than 0.2 % elsewhere. The
placement asks an even finger count of every matched pair (doc/layout.rst), and Cf's even unit
count lowers gm1 by the rule.

The following margins come from schematic-level operating points at the seven corners of the
first hand sizes (pair 144/1, sinks 48/4, mirror 32/1.5), which the tool's sizes follow within
7 %. They were not run again on the tool's sizes. Every device keeps at
least 147 mV of Vds − Vdsat at every corner. The tightest are the sinks at ff_cold, MP5 at
ss_hot and the mirror at ff_cold. gm1 is 308 µS at tt and 267 µS at ss_hot, where it falls
short of the plan's 300 µS. The gain stays at or above 70 dB for OUT from 0.60 V to 2.70 V
at tt and from 0.68 V to 2.64 V at ss_hot, which is narrower than the plan's 0.5 V to 2.8 V.
The integrator only needs 1.2 V to about 1.5 V. Wider sinks would reach 0.5 V at the cost of
offset.

Figures
-------

These figures were printed by ``signoff run signoff/frontend.toml -D variant=beam_loss`` on
the netlist extracted from the GDS (Magic, capacitance only), in the sign-off run of commit
6015753, with the router of doc/layout.rst. The ac bench is on the OTA alone, and the dc bench on the whole integrator with RST
high, so idd_ua is the block's VDD current and includes the switches' inverters, which draw
no static current.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Least
     - Greatest
     - Bench
   * - DC gain (gain_db)
     - ≥ 70 dB
     - 83.28 dB (fs)
     - 83.60 dB (sf)
     - benches/ac.sp
   * - unity-gain frequency (ugf_mhz)
     -
     - 19.3 MHz (ss_hot)
     - 26.3 MHz (ff_cold)
     - benches/ac.sp
   * - open-loop phase margin (pm_deg)
     -
     - 69.1° (ff_cold)
     - 71.0° (ss_hot)
     - benches/ac.sp
   * - block supply current, IBIAS apart (idd_ua)
     - ≤ 200 µA
     - 109.3 µA (ff_cold)
     - 109.6 µA (ff)
     - benches/dc.sp
   * - offset sigma, 40 samples at tt (offset_mv)
     - ≤ 2 mV
     - 0.89 mV
     -
     - benches/dc.sp

The ac bench closes the loop at DC only, through a 1 GH inductor, so OUT sits at VCM plus
the offset, and drives INN through a 1 F capacitor. Its phase margin is that of the open
loop with 2 pF on OUT and no gate load from INN. A follower with the same load reads a few
degrees more at schematic level.

With the one-track-per-net channels (commit ef0da64) the open-loop phase margin read 68.1° to
70.0° and the unity-gain frequency 18.8 MHz to 25.7 MHz, and on the strip layout before the
common-centroid placement (commit 32129b8) 72.0° to 73.9° and 19.9 MHz to 27.1 MHz. The
one-finger units of the matched pairs, each with its own straps, doubled the OTA's extracted
wiring capacitance (834 fF against 407 fF), and the router, whose channels are narrower and
whose wires run over the rows, brought it back to 648 fF.

Offset
------

The offset law of the design review gives 0.977 mV for the tool's sizes, with the gm of each
role from the tt table at its drawn current density. The extracted Monte Carlo reads 0.889 mV
in the beam-loss run and 1.002 mV in the area-monitor run of commit 6015753 (0.978 mV and
0.815 mV with the one-track-per-net channels, 0.957 mV and 0.861 mV on the strip layout before
the common-centroid placement). The OTA is the same in both, but
the extracted netlists number their devices apart, so the 40 fixed seeds fall on other
devices. A 40-run sigma has about 11 % standard error of its own. On the extracted netlist
every finger is a device of its own, so each finger draws its own mismatch. The schematic
netlist of the first hand sizes read 1.15 mV over the same 40 seeds against 0.88 mV
extracted, because the kit then draws one 3 nm length error for a whole multi-finger device,
and that term does not shrink with area.

Fault
-----

The cascode_shorted fault patches the sizing so that F2 is merged into OUT in the device list,
which shorts MN4 in both the netlist and the GDS. In the beam-loss run the extracted gain then
falls to between 47.7 dB and 48.2 dB, and the ota_gain row fails at every corner.
