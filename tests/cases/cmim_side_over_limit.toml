kit = "ihp-sg13g2"

# 1.5 mm, half again the kit's longest cmim side
[[cap_array]]
name = "cmim_probe"
unit_width = 1140
unit_length = 1500000
rows = 1
columns = 1
