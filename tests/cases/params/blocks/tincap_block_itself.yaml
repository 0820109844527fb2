# tincap_block_itself: delay cell naming itself as its n tail
cell: tincap_block_itself
generator: delay_cell
ntail: tincap_block_itself
npair: tincap_delay_npair
nkeeper: tincap_delay_nkeeper
pkeeper: tincap_delay_pkeeper
ppair: tincap_delay_ppair
ptail: tincap_delay_ptail
banks: [tincap_varbank, tincap_varbank]
