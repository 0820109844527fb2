# tincap_block_name_number: delay cell with a number for a bank
cell: tincap_block_name_number
generator: delay_cell
tail: tincap_delay_tail
pair: tincap_delay_pair
loads: tincap_delay_loads
banks: [tincap_varbank, 7]
