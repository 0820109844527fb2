# tincap_block_one_bank: delay cell naming one bank without a list
cell: tincap_block_one_bank
generator: delay_cell
ntail: tincap_delay_ntail
npair: tincap_delay_npair
nkeeper: tincap_delay_nkeeper
pkeeper: tincap_delay_pkeeper
ppair: tincap_delay_ppair
ptail: tincap_delay_ptail
banks: tincap_varbank
