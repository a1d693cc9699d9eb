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

# rppd strings, each drawn inside a substrate ring on B
# width and length are those of one straight segment

[[res_string]]
name = "rppd_min"
width = 500
length = 500
segments = 1

[[res_string]]
name = "rppd_mid"
width = 1000
length = 20000
segments = 2
connection = "parallel"

[[res_string]]
name = "rppd_large"
width = 1000
length = 5000
segments = 8
connection = "series"

# pmos varactors: source, drain and n-well on W, gate on G, each array in its own n-well ring

[[varactor_array]]
name = "var_min"
finger_width = 300
length = 400
fingers = 1
rows = 1

[[varactor_array]]
name = "var_mid"
finger_width = 2500
length = 1000
fingers = 4
rows = 1

[[varactor_array]]
name = "var_large"
finger_width = 2500
length = 1000
fingers = 8
rows = 7

# strap: 1.96 um fingers hold five contacts, which the PCell spreads over
# the finger, so the strap must follow it for the W net to extract alike

[[varactor_array]]
name = "var_strap"
finger_width = 1960
length = 400
fingers = 19
rows = 3

# latch-up: four rows of 32 fingers keep every finger within LU.a of the ring at 8.9 um and
# need an n+ tie strip below the second row at 8.91 um; 12 rows of 49 fingers need nine

[[varactor_array]]
name = "var_tie_inside"
finger_width = 8900
length = 1000
fingers = 32
rows = 4

[[varactor_array]]
name = "var_tie_past"
finger_width = 8910
length = 1000
fingers = 32
rows = 4

[[varactor_array]]
name = "var_wide"
finger_width = 10000
length = 550
fingers = 49
rows = 12

# cap_cmim arrays on one Metal5 bottom plate, in a substrate ring on B
# unit_width and unit_length are the sides of one unit's MIM; 1140 x 1150 nm is the least
# unit on the 10 nm step, as 1140 x 1140 nm falls under MIM.f; cmim_large is about 3.3 pF

[[cap_array]]
name = "cmim_min"
unit_width = 1140
unit_length = 1150
rows = 1
columns = 1

[[cap_array]]
name = "cmim_mid"
unit_width = 7000
unit_length = 7000
rows = 2
columns = 2

[[cap_array]]
name = "cmim_large"
unit_width = 9350
unit_length = 9350
rows = 5
columns = 5

# the kit's longest cmim side, 1 mm (cmim_maxLW), on the narrowest unit

[[cap_array]]
name = "cmim_long"
unit_width = 1140
unit_length = 1000000
rows = 1
columns = 1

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
