# tincap_unknown_device: transistor array of a device the kit lacks
cell: tincap_unknown_device
generator: mos_pair
device: nokit_fet
pattern: [AB]
