# tincap_unknown_label: label C has no net
cell: tincap_unknown_label
generator: varactor_bank
pattern:
  - ABCA
  - BACB
