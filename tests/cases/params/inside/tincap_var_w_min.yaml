# tincap_var_w_min: varactor width at var.2
cell: tincap_var_w_min
generator: varactor_bank
unit: {w: 1.0, l: 0.5}
pattern: [AB]
