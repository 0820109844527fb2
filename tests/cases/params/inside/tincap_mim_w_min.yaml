# tincap_mim_w_min: MiM unit width at capm.1
cell: tincap_mim_w_min
generator: mim_array
unit: {w: 1.0, l: 5.0}
pattern: [AB]
