Pad protection
==============

The pad protection (cell ``pad_protection``) sits between a detector pad and the mux. A series
rppd (RPAD) runs from PAD to the protected node PROT. In use PROT sits at VCM with the
detector's femtoamperes flowing through it, so every junction on PROT must sit at almost no
bias or be a small n+ diffusion whose leakage is budgeted.

The positive clamp DPOS is a dpantenna, p+ on PROT in an n-well on GUARD. The follower (an
``ota`` in unity gain, in the pad_mux cell of the next step) holds GUARD at VCM, so in use the
diode sees only the follower's offset and draws next to nothing. When PAD is driven high, DPOS
conducts into GUARD. The follower only sinks microamperes, so the GUARD clamp MGUARD, a wide HV
PMOS from GUARD to VSS with its gate on VCM and its n-well on GUARD, takes the current and holds
GUARD near 2.2 V. MGUARD is off while GUARD sits at VCM.

The negative clamp MNEG is an HV NMOS with drain and source on PROT and gate and bulk on VSS.
It cannot be bootstrapped with what the flow extracts (see below), so its two n+ diffusions sit
at VCM in use and leak like every NMOS diffusion of the mux. When PAD is driven below VSS they
conduct into the substrate. The park switch MPARK, a least-size HV NMOS from PROT to GUARD,
holds the detector on GUARD while the pad's mux switch is open. Its gate PARK is driven by the
mux's control.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - PAD
     - inout
     - detector pad
   * - PROT
     - inout
     - the protected node, to the mux
   * - GUARD
     - inout
     - bootstrapped guard, driven by the follower
   * - PARK
     - input
     - gate of the park switch, high while the pad's mux switch is open
   * - VCM
     - input
     - gate of the GUARD clamp
   * - VSS
     - supply
     - ground, the substrate and the body of every NMOS

The cell has no VDD pin, because none of its devices reaches the supply. The n-wells of DPOS
and MGUARD are on GUARD.

Sizing
------

The tool sizes the cell in aalvane/protection.py from two tables that ngspice sweeps of the
kit's models build (aalvane/junction.py). tables/clamp_forward.csv holds each clamp's level at
1 mA over its size at the seven sign-off corners. tables/hv_junction.csv holds the leakage of one
HV NMOS diffusion at VCM over width at the five process corners, at 27 °C and 85 °C. The
sign-off's rebuilt check holds both equal to a fresh build. Each clamp takes the least tabulated
size that meets its bound at every corner. The bounds keep 0.1 V under the device limit of
VDD + 10 % (3.63 V) for the extracted wiring.

.. list-table::
   :header-rows: 1

   * - Device
     - Rule
     - Size (both variants)
   * - RPAD
     - at least 1 kΩ at the lowest sheet resistance (res_bcs), so a pad 1 V beyond a clamp's
       knee drives at most 1 mA, and at least 2 µm wide so each head holds a strap and its via
     - 2 × 8.28 µm, 1.10 kΩ at res_typ
   * - MGUARD
     - V(GUARD) ≤ 2.3 V with 1 mA, fingers of 10 × 0.4 µm
     - 16 fingers, 160 µm
   * - DPOS
     - V(GUARD) + V(DPOS) ≤ 3.53 V with 1 mA
     - 25 × 25 µm
   * - MNEG
     - VCM − V(PROT) ≤ 3.53 V with 1 mA out of PAD, one finger, l = 0.45 µm
     - 3 µm
   * - MPARK
     - the least HV NMOS
     - 0.3 / 0.45 µm

The follower's bias IBIAS_GUARD makes each folded branch of the ota carry twice the request's
greatest current: 1 µA for the beam-loss channel and 0.1 µA for the area monitor.

Note that none of the clamps can be of least size. The kit's diode cards give the dpantenna a
series resistance of 1.7 × 10⁵ Ω µm² and a knee current of 0.3 µA per µm², so a 5 µm
dpantenna needs 7.0 V for 1 mA and the 25 µm one 1.12 V (tt). A 0.3 µm NMOS needs −11.4 V
and the 3 µm one −1.96 V. The dpantenna costs nothing in use, because it is bootstrapped.
MNEG's width costs leakage, about 1.4 fA per 3 µm diffusion at tt and 27 °C.

Clamp candidates
----------------

study/clamp_candidates.py reproduces the plan's table on the kit's models, for the least
devices of each candidate, in its run of 2026-12-21 with ngspice 45 (study/clamp_candidates.md
holds every corner). The figure is the current drawn from PROT at 1.2 V, in fA.

.. list-table::
   :header-rows: 1

   * - Candidate
     - tt 27 °C
     - worst 27 °C
     - worst 85 °C
   * - dpantenna 0.78 × 0.78 µm, ±2 mV to GUARD
     - 0.0009
     - 0.0009
     - 0.051
   * - dantenna 0.78 × 0.78 µm, 1.2 V reverse
     - 89 953
     - 89 953
     - 355 806
   * - HV PMOS 2/0.45 µm diode in the guard well, 2 mV
     - 6.72
     - 30.5 (ff)
     - 1 266 (ff)
   * - HV NMOS 1/0.45 µm, gate grounded
     - 44.3
     - 304 (ff)
     - 10 948 (ff)
   * - HV NMOS 1/0.45 µm, drain and source on PROT
     - 1.01
     - 1.04 (ss)
     - 10.1 (ss)

The last row is twice the plan's 0.50 fA, because the plan counted one diffusion. The drain
alone reads 0.504 fA in the same run. No dantenna touches PROT, MUX_OUT or IN.

Clamp bench
-----------

The clamp bench (benches/clamp.py with the template benches/clamp.sp) runs at every corner
on the extracted cell, with an extracted ``ota`` as the follower on IBIAS_GUARD and a 1 pF
cap_cmim on GUARD. It merges the extracted fingers before it runs, as the rate bench does. Two
copies of the cell take 1 mA into PAD and then 1 mA out of it, one in use with PARK low and one
parked with PARK at VDD. A third copy has PAD and PROT held at VCM. Every operating point runs
at gmin 10⁻¹⁸ S. clamp.max_device_v is the largest
voltage across any device of the cell in either excursion. Every terminal is a port, so it is
taken from the port levels. For RPAD only its two ends count, because its body lies on field
oxide. Our own row clamp_device_v holds it at 3.63 V at every corner.

Figures of the beam-loss channel, from the sign-off run in .ci/run of commit ad96fc3. The
prediction is the tool's, from the tables, at tt (the two max_device figures: the greatest over
the seven corners).

.. list-table::
   :header-rows: 1

   * - Corner
     - prot_high_v
     - guard_high_v
     - prot_low_v
     - max_device_v
     - max_device_parked_v
     - guard_error_mv
     - prot_leak_fa
   * - predicted
     - 3.288
     - 2.173
     - −1.960
     - 3.364
     - 5.326
     - 0
     - 3.02
   * - tt
     - 3.287
     - 2.172
     - −1.754
     - 3.287
     - 4.903
     - 0.171
     - 39.7
   * - ss
     - 3.363
     - 2.248
     - −1.762
     - 3.363
     - 4.922
     - 0.157
     - 42.6
   * - ff
     - 3.211
     - 2.096
     - −1.745
     - 3.211
     - 4.884
     - 0.186
     - 37.8
   * - sf
     - 3.249
     - 2.134
     - −1.758
     - 3.249
     - 4.913
     - 0.174
     - 41.0
   * - fs
     - 3.325
     - 2.210
     - −1.750
     - 3.325
     - 4.894
     - 0.168
     - 38.6
   * - ss_hot
     - 3.254
     - 2.216
     - −1.682
     - 3.254
     - 4.858
     - 0.197
     - 1867
   * - ff_cold
     - 3.323
     - 2.125
     - −1.816
     - 3.323
     - 4.933
     - 0.138
     - 0.397

The area monitor's cell is the same. Its levels in use agree within 1 mV and parked within
8 mV. Its follower runs on 0.1 µA, so its guard_error_mv reads 0.687 at tt (0.486 to 0.795
over the corners).

The excursion levels agree with the tables within 0.1 %, and prot_low_v within 12 %, because
the extracted MNEG carries a larger junction (below). clamp.max_device_v holds with 0.27 V to
spare at its worst corner (ss). In the negative excursion the park switch turns on, since its
gate at VSS lies 1.75 V above PROT, and pulls GUARD to −0.24 V. That lowers the voltage across
DPOS and MPARK.

Parked, with PARK at VDD, the same 1 mA out of PAD pulls PROT to −1.60 V, and MPARK's gate then
holds 4.90 V across it at tt (4.86 V to 4.94 V over the corners of both variants, clamp.max_device_parked_v,
against 5.33 V from the tables, which leave out the park switch's own current), beyond the
3.63 V limit. Any gate at VDD with a channel end on PROT sees VDD less the negative
clamp's level, and no junction clamp holds PROT within 0.33 V of VSS at 1 mA. The park switch
would need a gate drive that follows GUARD down instead of sitting at VDD. This stands as
aalvane:miss:clamp_parked_device_v, and no row of the specification names it.

On one core, signoff's DRC, LVS and extraction of the cell alone took 29.3 s of CPU and
``signoff sim`` of the clamp bench at the seven corners 21.4 s, with the extraction of the ota
(beam-loss channel, commit d4a4f5b), so the cell costs about 51 s of the budget of one CPU
minute per variant.

Extraction of PROT
------------------

signoff's extraction (Magic) gives MNEG's source the area and perimeter of DPOS's anode, which
shares PROT: as = 616 µm² and ps = 133 mm, where 1.0 µm² is drawn. The proof cell of the next
section shows the same with a 5 µm dpantenna beside a 1 µm NMOS (26.2 µm² and 35.1 µm). The
extracted bench therefore reads the junction of a diffusion that is not drawn, about 40 fA at tt,
and a stronger negative clamp than drawn. The tool's 3.02 fA stands against the same bench on
the schematic netlists in tests/test_clamp_bench.py, which holds it within 10 %. The agreement
rows of prot_leak_fa are listed in signoff/pending with a reason that starts with 'tool:'.

The bootstrapped negative clamp of the plan, an n+ diode in an isolated p-well on GUARD, can't
be extracted, because Magic's rules for the kit have no isolbox or nBuLay. It stays open as
aalvane:miss:isolated_pwell_clamp.

Proof of the clamps and layout
------------------------------

Before the cell was drawn, a small cell held one of each device that sits on PROT: a 5 µm
dpantenna in an n-well on a net of its own and a 1 µm HV NMOS with drain and source on one net
and its gate on VSS (tests/cases/layout/clamps.yaml). signoff's DRC and LVS passed on it. The
first DRC run failed M1.c1 at the dpantenna's corner contacts, so the generator widens its
Metal1 by 0.05 µm. tests/test_layout.py draws it again.

The generator draws cells with diodes or resistors in aalvane/layout/pad.py. The NMOS row lies
below a channel and the PMOS row, in its n-well, above it. RPAD and DPOS stand to the right of
the NMOS row, DPOS in an n-well of its own with a 2 µm ntap strip on each side, so every point of
its anode lies within the latch-up reach of a tap. Every terminal is strapped on Metal2 into the
channel onto its net's bus on Metal3, one track per net, and each port's label sits on its bus.
The cell is 49.1 × 44.9 µm.

Not checked
-----------

The bench holds DC levels only. The straps of the 1 mA
path are single 0.2 µm Metal2 wires with one via each, and neither the bench nor signoff checks
their current density. The dpantenna's parasitic PNP into the substrate is not in the kit's
model. No kit ESD cell is used, and nothing here is rated for ESD.
