# tincap_fingers_zero: transistor unit with no finger
cell: tincap_fingers_zero
generator: mos_array
fingers: 0
