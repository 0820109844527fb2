# tincap_mim_l_min: MiM unit length at capm.1
cell: tincap_mim_l_min
generator: mim_array
unit: {w: 5.0, l: 1.0}
pattern: [AB]
