# tincap_mim_w_under: MiM unit width 5 nm under capm.1
cell: tincap_mim_w_under
generator: mim_array
unit: {w: 0.995, l: 5.0}
pattern: [AB]
