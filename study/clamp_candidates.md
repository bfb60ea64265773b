Written by study/clamp_candidates.py. Run it from the repository root with `PYTHONPATH=. PDK_ROOT=/opt/pdk python3 study/clamp_candidates.py [OUTPUT]`.

# Clamp candidates on PROT

These figures come from `PYTHONPATH=/work/main PDK_ROOT=/opt/pdk taskset -c 2,3 python3 study/clamp_candidates.py` on 2026-12-21 07:06 UTC, with ngspice-45 and the kit's models. Its 10 ngspice runs took 1.4 s of CPU time.

Each figure is the magnitude of the current in fA that the device draws from PROT, held at 1.2 V above VSS, in an operating point with gmin at 1e-18 S and the default reltol. GUARD sits 2 mV above or below PROT as the row says. The diodes take the kit's ss and ff diode corners at ss and ff and the typical diodes at tt, sf and fs, because the kit has no sf or fs diode corner. The kit's diode corners change only its Schottky diode, so the two antenna diodes read the same at every corner.

| Candidate | tt 27 °C | ss 27 °C | ff 27 °C | sf 27 °C | fs 27 °C | tt 85 °C | ss 85 °C | ff 85 °C | sf 85 °C | fs 85 °C |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| dpantenna 0.78 × 0.78 µm, PROT 2 mV above GUARD | 0.000908 | 0.000908 | 0.000908 | 0.000908 | 0.000908 | 0.0510 | 0.0510 | 0.0510 | 0.0510 | 0.0510 |
| dpantenna 0.78 × 0.78 µm, PROT 2 mV below GUARD | 0.000874 | 0.000874 | 0.000874 | 0.000874 | 0.000874 | 0.0489 | 0.0489 | 0.0489 | 0.0489 | 0.0489 |
| dantenna 0.78 × 0.78 µm, 1.2 V reverse | 89,953 | 89,953 | 89,953 | 89,953 | 89,953 | 355,806 | 355,806 | 355,806 | 355,806 | 355,806 |
| HV PMOS 2/0.45 diode in the guard well, PROT 2 mV below GUARD | 6.72 | 1.55 | 30.5 | 14.3 | 3.21 | 364 | 109 | 1,266 | 677 | 199 |
| HV NMOS 1/0.45, gate grounded, drain on PROT | 44.3 | 7.89 | 304 | 17.9 | 115 | 2,132 | 429 | 10,948 | 954 | 4,828 |
| HV NMOS 1/0.45, drain and source on PROT | 1.01 | 1.04 | 1.00 | 1.02 | 1.00 | 9.61 | 10.1 | 9.29 | 9.85 | 9.43 |

## Against the plan

The plan's Clamps table gives these figures. The plan gives the dpantenna's figure at ±2 mV, so it stands against both rows.

| Candidate | Corner | Plan, fA | This study, fA | Departure | Within 20 % |
|---|---|---:|---:|---:|---|
| dpantenna 0.78 × 0.78 µm, PROT 2 mV above GUARD | tt 27 °C | 0.0009 | 0.000908 | +1 % | yes |
| dpantenna 0.78 × 0.78 µm, PROT 2 mV below GUARD | tt 27 °C | 0.0009 | 0.000874 | -3 % | yes |
| dpantenna 0.78 × 0.78 µm, PROT 2 mV above GUARD | tt 85 °C | 0.05 | 0.0510 | +2 % | yes |
| dpantenna 0.78 × 0.78 µm, PROT 2 mV below GUARD | tt 85 °C | 0.05 | 0.0489 | -2 % | yes |
| dantenna 0.78 × 0.78 µm, 1.2 V reverse | tt 27 °C | 90,000 | 89,953 | 0 % | yes |
| HV PMOS 2/0.45 diode in the guard well, PROT 2 mV below GUARD | tt 27 °C | 6.6 | 6.72 | +2 % | yes |
| HV NMOS 1/0.45, gate grounded, drain on PROT | tt 27 °C | 44 | 44.3 | +1 % | yes |
| HV NMOS 1/0.45, gate grounded, drain on PROT | ff 27 °C | 304 | 304 | 0 % | yes |
| HV NMOS 1/0.45, drain and source on PROT | tt 27 °C | 0.5 | 1.01 | +102 % | no |

The NMOS with drain and source on PROT differs from the plan by more than 20 %. At tt and 27 °C it reads 1.01 fA against the plan's 0.5 fA, +102 % or 2.02 times. The drain alone on PROT, with the source held apart at 1.2 V, reads 0.504 fA in the same run. The plan's figure matches that one diffusion, and the source on PROT adds a second junction that leaks as much.

## For the choice of clamps

The plan's two clamps draw the least of the candidates at every corner and temperature. The dpantenna into the guard well sees only the follower's offset and draws at most 0.0510 fA. The NMOS with drain and source on PROT leaks through its two junctions alone, at most 1.04 fA at 27 °C and 10.1 fA at 85 °C. The diode-connected PMOS and the gate-grounded NMOS leave a channel on PROT and follow the corner, reaching 30.5 fA and 304 fA at ff and 27 °C and 1,266 fA and 10,948 fA at ff and 85 °C. The dantenna draws 90.0 pA at 27 °C and 356 pA at 85 °C from a node at 1.2 V, so it never touches a femtoampere node.
