# tincap_nfet_dummy_vdd: nfet dummies on the positive supply
cell: tincap_nfet_dummy_vdd
generator: mirror
pattern: [ORO]
nets:
  R: {d: IN, g: IN, s: VSS}
  O: {d: OUT, g: IN, s: VSS}
  D: VDD
