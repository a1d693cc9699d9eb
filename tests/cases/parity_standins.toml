kit = "ihp-sg13g2"

# pairs for the parity measurement, simulated with ideal stand-ins of each cell

[[mos_array]]
name = "n_above"
device = "sg13_hv_nmos"
finger_width = 2000
length = 450
fingers = 4

[[mos_array]]
name = "n_below"
device = "sg13_hv_nmos"
finger_width = 2000
length = 450
fingers = 4

[[mos_array]]
name = "p_above"
device = "sg13_hv_pmos"
finger_width = 2000
length = 450
fingers = 4

[[mos_array]]
name = "p_below"
device = "sg13_hv_pmos"
finger_width = 2000
length = 450
fingers = 4

[[mos_array]]
name = "id_past"
device = "sg13_hv_nmos"
finger_width = 2000
length = 450
fingers = 4

[[mos_array]]
name = "id_inside"
device = "sg13_hv_nmos"
finger_width = 2000
length = 450
fingers = 4

[[mos_array]]
name = "cgg_past"
device = "sg13_hv_pmos"
finger_width = 2000
length = 450
fingers = 4

[[mos_array]]
name = "cgg_inside"
device = "sg13_hv_pmos"
finger_width = 2000
length = 450
fingers = 4

[[res_string]]
name = "r_above"
width = 1000
length = 4500
segments = 2

[[res_string]]
name = "r_below"
width = 1000
length = 4500
segments = 2

[[res_string]]
name = "res_past"
width = 1000
length = 4500
segments = 2

[[res_string]]
name = "res_inside"
width = 1000
length = 4500
segments = 2

[[cap_array]]
name = "c_above"
unit_width = 5000
unit_length = 5000
rows = 2
columns = 2

[[cap_array]]
name = "c_below"
unit_width = 5000
unit_length = 5000
rows = 2
columns = 2

[[cap_array]]
name = "cap_past"
unit_width = 5000
unit_length = 5000
rows = 2
columns = 2

[[cap_array]]
name = "cap_inside"
unit_width = 5000
unit_length = 5000
rows = 2
columns = 2

[[varactor_array]]
name = "v_above"
finger_width = 9500
length = 1000
fingers = 8
rows = 1

[[varactor_array]]
name = "v_below"
finger_width = 9500
length = 1000
fingers = 8
rows = 1

[[varactor_array]]
name = "var_past"
finger_width = 9500
length = 1000
fingers = 8
rows = 1

[[varactor_array]]
name = "var_inside"
finger_width = 9500
length = 1000
fingers = 8
rows = 1
