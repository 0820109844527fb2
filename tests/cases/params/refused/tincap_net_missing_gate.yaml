# tincap_net_missing_gate: active label without its gate net
cell: tincap_net_missing_gate
generator: mos_pair
pattern: [AB]
nets:
  A: {d: OUTN, g: INP, s: TAIL}
  B: {d: OUTP, s: TAIL}
  D: VSS
