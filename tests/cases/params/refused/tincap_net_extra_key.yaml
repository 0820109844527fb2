# tincap_net_extra_key: active label with a body net as well
cell: tincap_net_extra_key
generator: mos_pair
pattern: [AB]
nets:
  A: {d: OUTN, g: INP, s: TAIL}
  B: {d: OUTP, g: INN, s: TAIL, b: VSS}
  D: VSS
