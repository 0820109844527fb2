# tincap_nvt_l_min: native nfet length at the bottom of the model range
cell: tincap_nvt_l_min
generator: mos_pair
device: nfet_03v3_nvt
unit: {w: 2.0, l: 0.5}
pattern: [AB]
