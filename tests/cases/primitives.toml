kit = "ihp-sg13g2"

# hv MOS finger arrays, each drawn inside its guard ring
# sizes in integer nanometres; finger_width is the width of one finger

[[mos_array]]
name = "nmos_hv_min"
device = "sg13_hv_nmos"
finger_width = 300
length = 450
fingers = 1

[[mos_array]]
name = "nmos_hv_mid"
device = "sg13_hv_nmos"
finger_width = 2000
length = 450
fingers = 4

[[mos_array]]
name = "nmos_hv_large"
device = "sg13_hv_nmos"
finger_width = 2000
length = 500
fingers = 16
straps = "drain_metal1"

[[mos_array]]
name = "pmos_hv_min"
device = "sg13_hv_pmos"
finger_width = 300
length = 400
fingers = 1

[[mos_array]]
name = "pmos_hv_mid"
device = "sg13_hv_pmos"
finger_width = 2000
length = 400
fingers = 4

[[mos_array]]
name = "pmos_hv_large"
device = "sg13_hv_pmos"
finger_width = 2000
length = 400
fingers = 16

# common-centroid pairs and mirrors of hv MOS units, dummies at every row end

[[centroid_pair]]
name = "pair_min"
device = "sg13_hv_nmos"
finger_width = 300
length = 450
unit_fingers = 2
units_a = 1
units_b = 2
dummies = 0
pattern = "line"
shared = "source"

[[centroid_pair]]
name = "pair_mid"
device = "sg13_hv_pmos"
finger_width = 2000
length = 1000
unit_fingers = 2
units_a = 4
units_b = 4
dummies = 1
pattern = "line"
shared = "source"

[[centroid_pair]]
name = "pair_large"
device = "sg13_hv_nmos"
finger_width = 3000
length = 1000
unit_fingers = 4
units_a = 6
units_b = 6
dummies = 2
pattern = "grid"
shared = "source"

[[mirror]]
name = "mirror_min"
device = "sg13_hv_nmos"
finger_width = 300
length = 450
unit_fingers = 2
reference_units = 1
output_units = 2
dummies = 1
pattern = "line"

[[mirror]]
name = "mirror_mid"
device = "sg13_hv_pmos"
finger_width = 2000
length = 1000
unit_fingers = 2
reference_units = 2
output_units = 4
dummies = 1
pattern = "line"

[[mirror]]
name = "mirror_large"
device = "sg13_hv_pmos"
finger_width = 4000
length = 2000
unit_fingers = 2
reference_units = 2
output_units = 8
dummies = 2
pattern = "grid"
