kit = "nokit"

[[mos_array]]
name = "nmos_hv_probe"
device = "sg13_hv_nmos"
finger_width = 300
length = 450
fingers = 1
