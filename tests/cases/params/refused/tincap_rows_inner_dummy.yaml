# tincap_rows_inner_dummy: row-form pair with a dummy between its units
cell: tincap_rows_inner_dummy
generator: mos_pair
pattern: [ADB, BDA]
