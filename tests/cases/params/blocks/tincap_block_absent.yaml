# tincap_block_absent: delay cell whose loads are not built
cell: tincap_block_absent
generator: delay_cell
tail: tincap_delay_tail
pair: tincap_delay_pair
loads: tincap_nowhere
banks: [tincap_varbank, tincap_varbank]
