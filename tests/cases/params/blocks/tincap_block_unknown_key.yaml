# tincap_block_unknown_key: delay cell with the old varactor key
cell: tincap_block_unknown_key
generator: delay_cell
ntail: tincap_delay_ntail
npair: tincap_delay_npair
nkeeper: tincap_delay_nkeeper
pkeeper: tincap_delay_pkeeper
ppair: tincap_delay_ppair
ptail: tincap_delay_ptail
banks: [tincap_varbank, tincap_varbank]
varactor: tincap_varbank
