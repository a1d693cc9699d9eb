# step_two_pole.spice under the step deck: max(v(rfin), 0) into buffered poles at 150 MHz and 100 MHz,
# the deck's A_hi and A_lo 20.5 dB below it; each delay is rectified_step_delay for the step, rounded
# to 0.1 ps
poles_hz = [150e6, 100e6]
low_v = 0.04153867855658064
high_v = 0.44

[[delay]]
carrier_ghz = 0.9
edge = "up"
crossing = "conducting"
delay_ns = 1.8037

[[delay]]
carrier_ghz = 0.9
edge = "down"
crossing = "conducting"
delay_ns = 1.9254

[[delay]]
carrier_ghz = 0.9
edge = "up"
crossing = "blocking"
delay_ns = 2.3592

[[delay]]
carrier_ghz = 0.9
edge = "down"
crossing = "blocking"
delay_ns = 2.4809

[[delay]]
carrier_ghz = 1.88
edge = "up"
crossing = "conducting"
delay_ns = 2.0489

[[delay]]
carrier_ghz = 1.88
edge = "down"
crossing = "conducting"
delay_ns = 2.0717

[[delay]]
carrier_ghz = 1.88
edge = "up"
crossing = "blocking"
delay_ns = 2.3149

[[delay]]
carrier_ghz = 1.88
edge = "down"
crossing = "blocking"
delay_ns = 2.3377
