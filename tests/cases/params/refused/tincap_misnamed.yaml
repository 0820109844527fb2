# tincap_misnamed: cell name differs from the file name
cell: tincap_other
generator: mim_array
pattern: [AB]
