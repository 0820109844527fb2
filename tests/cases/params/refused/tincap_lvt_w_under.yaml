# tincap_lvt_w_under: lvt pfet width 5 nm under the minimum
cell: tincap_lvt_w_under
generator: cross_pair
device: pfet_01v8_lvt
unit: {w: 0.415, l: 0.35}
pattern: [AB]
guard_ring: {type: ntap, width: 0.41}
nets:
  A: {d: OUTN, g: OUTP, s: VDD}
  B: {d: OUTP, g: OUTN, s: VDD}
  D: VDD
