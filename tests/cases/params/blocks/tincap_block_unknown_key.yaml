# tincap_block_unknown_key: delay cell with the old varactor key
cell: tincap_block_unknown_key
generator: delay_cell
tail: tincap_delay_tail
pair: tincap_delay_pair
loads: tincap_delay_loads
banks: [tincap_varbank, tincap_varbank]
varactor: tincap_varbank
