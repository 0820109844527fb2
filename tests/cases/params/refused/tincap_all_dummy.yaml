# tincap_all_dummy: pattern holds dummies only
cell: tincap_all_dummy
generator: mim_array
pattern: [DD]
