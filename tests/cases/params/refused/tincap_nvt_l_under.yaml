# tincap_nvt_l_under: native nfet length 5 nm under the model range
cell: tincap_nvt_l_under
generator: mos_pair
device: nfet_03v3_nvt
unit: {w: 2.0, l: 0.495}
pattern: [AB]
