# tincap_block_one_bank: delay cell naming one bank without a list
cell: tincap_block_one_bank
generator: delay_cell
tail: tincap_delay_tail
pair: tincap_delay_pair
loads: tincap_delay_loads
banks: tincap_varbank
