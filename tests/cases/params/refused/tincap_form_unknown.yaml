# tincap_form_unknown: transistor array in a form that is neither rows nor islands
cell: tincap_form_unknown
generator: mos_array
form: fingers
