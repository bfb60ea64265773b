# A small integrator with matched groups: the OTA's pair, load and sinks in common centroid, and Cf with
# Cref in one array. The dummies are the ones the placement rule asks for.
kit: ihp-sg13g2

cells:
  ota:
    ports: [INP, INN, OUT, IBIAS, VDD, VSS]
    matched: [sink, load, pair]
    devices:
      - {name: MP1, kind: sg13_hv_pmos, terminals: {d: F1, g: INP, s: TAIL, b: VDD}, w: 8u, l: 1u, fingers: 4, multiplier: 1, group: pair}
      - {name: MP2, kind: sg13_hv_pmos, terminals: {d: OUT, g: INN, s: TAIL, b: VDD}, w: 8u, l: 1u, fingers: 4, multiplier: 1, group: pair}
      - {name: MP0, kind: sg13_hv_pmos, terminals: {d: TAIL, g: VB, s: VDD, b: VDD}, w: 4u, l: 1u, fingers: 1, multiplier: 1, group: tail}
      - {name: MPB, kind: sg13_hv_pmos, terminals: {d: VB, g: VB, s: VDD, b: VDD}, w: 2u, l: 1u, fingers: 1, multiplier: 1, group: tail}
      - {name: MP3, kind: sg13_hv_pmos, terminals: {d: F1, g: X, s: VDD, b: VDD}, w: 4u, l: 1u, fingers: 2, multiplier: 1, group: load}
      - {name: MP4, kind: sg13_hv_pmos, terminals: {d: X, g: X, s: VDD, b: VDD}, w: 4u, l: 1u, fingers: 2, multiplier: 1, group: load}
      - {name: MN1, kind: sg13_hv_nmos, terminals: {d: F1, g: IBIAS, s: VSS, b: VSS}, w: 4u, l: 2u, fingers: 2, multiplier: 1, group: sink}
      - {name: MN2, kind: sg13_hv_nmos, terminals: {d: OUT, g: IBIAS, s: VSS, b: VSS}, w: 4u, l: 2u, fingers: 2, multiplier: 1, group: sink}
      - {name: MNB, kind: sg13_hv_nmos, terminals: {d: IBIAS, g: IBIAS, s: VSS, b: VSS}, w: 2u, l: 2u, fingers: 1, multiplier: 1, group: bias}
      - {name: MD_sink, kind: sg13_hv_nmos, terminals: {d: VSS, g: VSS, s: VSS, b: VSS}, w: 2u, l: 2u, fingers: 1, multiplier: 4, group: sink_dummy}
      - {name: MD_load, kind: sg13_hv_pmos, terminals: {d: VDD, g: VDD, s: VDD, b: VDD}, w: 2u, l: 1u, fingers: 1, multiplier: 4, group: load_dummy}
      - {name: MD_pair, kind: sg13_hv_pmos, terminals: {d: VDD, g: VDD, s: VDD, b: VDD}, w: 2u, l: 1u, fingers: 1, multiplier: 4, group: pair_dummy}
  tswitch:
    ports: [A, B, EN, VSS]
    devices:
      - {name: MSA, kind: sg13_hv_nmos, terminals: {d: A, g: EN, s: MID, b: VSS}, w: 1u, l: 0.5u, fingers: 1, multiplier: 1, group: series}
      - {name: MSB, kind: sg13_hv_nmos, terminals: {d: MID, g: EN, s: B, b: VSS}, w: 1u, l: 0.5u, fingers: 1, multiplier: 1, group: series}
  integrator:
    ports: [VDD, VSS, IBIAS, IN, OUT, VCM, RST, TOP]
    matched: [caps]
    devices:
      - {name: CF, kind: cap_cmim, terminals: {plus: IN, minus: OUT}, w: 8.11u, l: 8.11u, fingers: 1, multiplier: 4, group: caps}
      - {name: CREF, kind: cap_cmim, terminals: {plus: TOP, minus: VSS}, w: 8.11u, l: 8.11u, fingers: 1, multiplier: 2, group: caps}
      - {name: CD_caps, kind: cap_cmim, terminals: {plus: VSS, minus: VSS}, w: 8.11u, l: 8.11u, fingers: 1, multiplier: 24, group: caps_dummy}
    instances:
      - {name: ota, cell: ota, nets: {INP: VCM, INN: IN, OUT: OUT, IBIAS: IBIAS, VDD: VDD, VSS: VSS}}
      - {name: reset, cell: tswitch, nets: {A: OUT, B: IN, EN: RST, VSS: VSS}}
