# tincap_fingers_nine: transistor unit one finger over the maximum
cell: tincap_fingers_nine
generator: mos_array
fingers: 9
