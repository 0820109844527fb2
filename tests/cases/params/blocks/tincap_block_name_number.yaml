# tincap_block_name_number: delay cell with a number for a bank
cell: tincap_block_name_number
generator: delay_cell
ntail: tincap_delay_ntail
npair: tincap_delay_npair
nkeeper: tincap_delay_nkeeper
pkeeper: tincap_delay_pkeeper
ppair: tincap_delay_ppair
ptail: tincap_delay_ptail
banks: [tincap_varbank, 7]
