# tincap_nvt_l_over: native nfet length 5 nm over the model range
cell: tincap_nvt_l_over
generator: mos_pair
device: nfet_03v3_nvt
unit: {w: 2.0, l: 0.913}
pattern: [AB]
