# tincap_block_three_banks: delay cell naming three banks
cell: tincap_block_three_banks
generator: delay_cell
ntail: tincap_delay_ntail
npair: tincap_delay_npair
nkeeper: tincap_delay_nkeeper
pkeeper: tincap_delay_pkeeper
ppair: tincap_delay_ppair
ptail: tincap_delay_ptail
banks: [tincap_varbank, tincap_varbank, tincap_varbank]
