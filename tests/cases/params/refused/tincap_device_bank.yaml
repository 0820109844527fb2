# tincap_device_bank: varactor bank given a transistor device
cell: tincap_device_bank
generator: varactor_bank
device: nfet_01v8_lvt
pattern: [AB]
