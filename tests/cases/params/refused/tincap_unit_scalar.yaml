# tincap_unit_scalar: unit given as a bare number
cell: tincap_unit_scalar
generator: mim_array
unit: 5.0
pattern: [AB]
