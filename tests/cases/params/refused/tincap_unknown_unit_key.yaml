# tincap_unknown_unit_key: unit key other than w and l
cell: tincap_unknown_unit_key
generator: mim_array
unit: {w: 5.0, l: 5.0, h: 1.0}
pattern: [AB]
