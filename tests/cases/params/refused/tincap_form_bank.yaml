# tincap_form_bank: varactor bank given a transistor form
cell: tincap_form_bank
generator: varactor_bank
form: rows
pattern: [AB]
