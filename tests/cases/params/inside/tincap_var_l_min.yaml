# tincap_var_l_min: varactor length at var.1
cell: tincap_var_l_min
generator: varactor_bank
unit: {w: 5.0, l: 0.18}
pattern: [AB]
