# tincap_var_l_under: varactor length 5 nm under var.1
cell: tincap_var_l_under
generator: varactor_bank
unit: {w: 5.0, l: 0.175}
pattern: [AB]
