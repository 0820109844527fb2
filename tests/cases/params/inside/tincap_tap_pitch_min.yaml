# tincap_tap_pitch_min: ring contact pitch at the minimum
cell: tincap_tap_pitch_min
generator: varactor_bank
pattern: [AB]
tap_pitch: 0.36
