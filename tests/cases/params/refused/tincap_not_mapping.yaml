# tincap_not_mapping: a list where a mapping belongs
- cell
- generator
