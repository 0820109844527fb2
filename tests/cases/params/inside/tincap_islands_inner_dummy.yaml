# tincap_islands_inner_dummy: island-form pair with a dummy between its units
cell: tincap_islands_inner_dummy
generator: mos_pair
form: islands
pattern: [ADB, BDA]
