# tincap_mim_l_under: MiM unit length 5 nm under capm.1
cell: tincap_mim_l_under
generator: mim_array
unit: {w: 5.0, l: 0.995}
pattern: [AB]
