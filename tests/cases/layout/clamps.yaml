# The devices that sit on PROT, each at the size first proved in DRC and LVS: a dpantenna in an n-well of
# its own net, and an HV NMOS with drain and source on one net and its gate on VSS.
kit: ihp-sg13g2

cells:
  clamps:
    ports: [PROT, WELL, VSS]
    devices:
      - {name: DPOS, kind: dpantenna, terminals: {anode: PROT, cathode: WELL}, w: 5u, l: 5u, fingers: 1, multiplier: 1, group: clamps}
      - {name: MNEG, kind: sg13_hv_nmos, terminals: {d: PROT, g: VSS, s: PROT, b: VSS}, w: 1u, l: 0.45u, fingers: 1, multiplier: 1, group: clamps}
