# tincap_block_missing_key: delay cell without its loads
cell: tincap_block_missing_key
generator: delay_cell
tail: tincap_delay_tail
pair: tincap_delay_pair
banks: [tincap_varbank, tincap_varbank]
