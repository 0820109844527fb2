# tincap_ntap_bank: DLL delay-cell load, two matched groups
cell: tincap_ntap_bank
generator: varactor_bank
unit: {w: 5.0, l: 0.5}
pattern:
  - ABBA
  - BAAB
dummy_ring: 1
guard_ring: {type: ntap, width: 0.41}
tap_pitch: 0.5
nets: {A: OUTP, B: OUTN, D: VCTRL}
