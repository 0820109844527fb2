# tincap_block_itself: delay cell naming itself as its tail
cell: tincap_block_itself
generator: delay_cell
tail: tincap_block_itself
pair: tincap_delay_pair
loads: tincap_delay_loads
banks: [tincap_varbank, tincap_varbank]
