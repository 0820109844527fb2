# tincap_lvt_l_min: lvt nfet length at the project minimum
cell: tincap_lvt_l_min
generator: mos_pair
device: nfet_01v8_lvt
unit: {w: 2.0, l: 0.35}
pattern: [AB]
