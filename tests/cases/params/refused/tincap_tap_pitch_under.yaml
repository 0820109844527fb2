# tincap_tap_pitch_under: ring contact pitch 5 nm under the minimum
cell: tincap_tap_pitch_under
generator: varactor_bank
pattern: [AB]
tap_pitch: 0.355
