# tincap_block_missing_key: delay cell without its p tail
cell: tincap_block_missing_key
generator: delay_cell
ntail: tincap_delay_ntail
npair: tincap_delay_npair
nkeeper: tincap_delay_nkeeper
pkeeper: tincap_delay_pkeeper
ppair: tincap_delay_ppair
banks: [tincap_varbank, tincap_varbank]
