# tincap_block_three_banks: delay cell naming three banks
cell: tincap_block_three_banks
generator: delay_cell
tail: tincap_delay_tail
pair: tincap_delay_pair
loads: tincap_delay_loads
banks: [tincap_varbank, tincap_varbank, tincap_varbank]
