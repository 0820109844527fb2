# tincap_follower_p: pfet source follower, drain on the other supply
cell: tincap_follower_p
generator: mos_array
device: pfet_01v8_lvt
pattern: [T]
guard_ring: {type: ntap, width: 0.41}
nets:
  T: {d: VSS, g: GATE, s: OUT}
  D: VDD
