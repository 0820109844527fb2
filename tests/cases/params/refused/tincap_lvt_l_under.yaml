# tincap_lvt_l_under: lvt nfet length 5 nm under the project minimum
cell: tincap_lvt_l_under
generator: mos_pair
device: nfet_01v8_lvt
unit: {w: 2.0, l: 0.345}
pattern: [AB]
