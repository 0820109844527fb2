# tincap_missing_cell: no cell key
generator: mim_array
pattern: [AB]
