# tincap_block_wrong_generator: delay cell with a varactor bank as its pair
cell: tincap_block_wrong_generator
generator: delay_cell
tail: tincap_delay_tail
pair: tincap_varbank
loads: tincap_delay_loads
banks: [tincap_varbank, tincap_varbank]
