# tincap_not_yaml: unclosed flow sequence
cell: tincap_not_yaml
generator: [mim_array
pattern: {AB
