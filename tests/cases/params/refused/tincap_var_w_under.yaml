# tincap_var_w_under: varactor width 5 nm under var.2
cell: tincap_var_w_under
generator: varactor_bank
unit: {w: 0.995, l: 0.5}
pattern: [AB]
