# Deliberately broken copy of good.yaml: MREF has no bulk terminal.
kit: ihp-sg13g2

cells:
  mirror:
    ports: [IN, OUT, VSS]
    devices:
      - {name: MREF, kind: sg13_hv_nmos, terminals: {d: IN, g: IN, s: VSS}, w: 10u, l: 2u, fingers: 2, multiplier: 1, group: mirror}
      - {name: MOUT, kind: sg13_hv_nmos, terminals: {d: OUT, g: IN, s: VSS, b: VSS}, w: 5u, l: 1u, fingers: 1, multiplier: 3, group: mirror}
      - {name: CH, kind: cap_cmim, terminals: {plus: IN, minus: VSS}, w: 10u, l: 10u, fingers: 1, multiplier: 1, group: hold}
  load:
    ports: [OUT, VDD]
    devices:
      - {name: MP, kind: sg13_hv_pmos, terminals: {d: OUT, g: OUT, s: VDD, b: VDD}, w: 3e-6, l: 0.4e-6, fingers: 1, multiplier: 1, group: load}
