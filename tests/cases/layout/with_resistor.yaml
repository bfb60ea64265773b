# Deliberately not drawable: an rppd 1 um wide, whose heads leave no strap column between their margins.
kit: ihp-sg13g2

cells:
  pair:
    ports: [INP, INN, OUT, VDD, VSS]
    devices:
      - {name: MA, kind: sg13_hv_nmos, terminals: {d: X, g: INP, s: VSS, b: VSS}, w: 4u, l: 1u, fingers: 2, multiplier: 1, group: pair}
      - {name: MB, kind: sg13_hv_nmos, terminals: {d: OUT, g: INN, s: VSS, b: VSS}, w: 4u, l: 1u, fingers: 2, multiplier: 1, group: pair}
      - {name: ML, kind: sg13_hv_pmos, terminals: {d: X, g: X, s: VDD, b: VDD}, w: 2u, l: 0.5u, fingers: 1, multiplier: 1, group: load}
      - {name: RK, kind: rppd, terminals: {plus: OUT, minus: VSS, bulk: VSS}, w: 1u, l: 10u, fingers: 1, multiplier: 1, group: load}
