# tincap_follower_n: nfet source follower, drain on the other supply
cell: tincap_follower_n
generator: mos_array
device: nfet_01v8_lvt
pattern: [T]
nets:
  T: {d: VDD, g: GATE, s: OUT}
  D: VSS
