# tincap_ragged_pattern: rows of unequal length
cell: tincap_ragged_pattern
generator: varactor_bank
pattern:
  - ABBA
  - BAA
