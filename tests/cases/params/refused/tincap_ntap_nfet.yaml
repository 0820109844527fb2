# tincap_ntap_nfet: nfet mirror inside an ntap ring
cell: tincap_ntap_nfet
generator: mirror
pattern: [ORO]
guard_ring: {type: ntap, width: 0.41}
