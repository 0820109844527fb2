# tincap_nvt_l_max: native nfet length at the largest grid value in the model range
cell: tincap_nvt_l_max
generator: mos_pair
device: nfet_03v3_nvt
unit: {w: 2.0, l: 0.905}
pattern: [AB]
