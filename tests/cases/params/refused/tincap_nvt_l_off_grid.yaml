# tincap_nvt_l_off_grid: native nfet at the model's 0.908 um, off the 5 nm grid
cell: tincap_nvt_l_off_grid
generator: mos_pair
device: nfet_03v3_nvt
unit: {w: 2.0, l: 0.908}
pattern: [AB]
