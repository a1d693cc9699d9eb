kit = "ihp-sg13g2"

[[mos_array]]
name = "probe"
device = "sg13_hv_nmos"
finger_width = 2000
length = 450
fingers = 4

[[res_string]]
name = "resistor"
width = 1000
length = 4500
segments = 2

[[cap_array]]
name = "capacitor"
unit_width = 5000
unit_length = 5000
rows = 2
columns = 2

[[varactor_array]]
name = "varactor"
finger_width = 2500
length = 1000
fingers = 4
rows = 1
