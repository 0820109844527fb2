# tincap_block_wrong_generator: delay cell with a varactor bank as its n pair
cell: tincap_block_wrong_generator
generator: delay_cell
ntail: tincap_delay_ntail
npair: tincap_varbank
nkeeper: tincap_delay_nkeeper
pkeeper: tincap_delay_pkeeper
ppair: tincap_delay_ppair
ptail: tincap_delay_ptail
banks: [tincap_varbank, tincap_varbank]
