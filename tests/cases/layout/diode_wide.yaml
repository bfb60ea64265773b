# Deliberately not drawable: a dpantenna 40 um wide, whose middle lies beyond the latch-up reach of its two taps.
kit: ihp-sg13g2

cells:
  clamps:
    ports: [PROT, WELL, VSS]
    devices:
      - {name: DPOS, kind: dpantenna, terminals: {anode: PROT, cathode: WELL}, w: 40u, l: 40u, fingers: 1, multiplier: 1, group: clamps}
      - {name: MNEG, kind: sg13_hv_nmos, terminals: {d: PROT, g: VSS, s: PROT, b: VSS}, w: 1u, l: 0.45u, fingers: 1, multiplier: 1, group: clamps}
