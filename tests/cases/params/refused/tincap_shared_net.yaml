# tincap_shared_net: two matched labels on one net
cell: tincap_shared_net
generator: mim_array
pattern: [AB]
nets: {A: BOT, B: BOT, D: VSS, TOP: TOP}
