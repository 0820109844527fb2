# tincap_fingers_max: single-unit transistor array at eight fingers
cell: tincap_fingers_max
generator: mos_array
fingers: 8
pattern: [T]
