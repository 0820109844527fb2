# tincap_block_absent: delay cell whose p tail is not built
cell: tincap_block_absent
generator: delay_cell
ntail: tincap_delay_ntail
npair: tincap_delay_npair
nkeeper: tincap_delay_nkeeper
pkeeper: tincap_delay_pkeeper
ppair: tincap_delay_ppair
ptail: tincap_nowhere
banks: [tincap_varbank, tincap_varbank]
