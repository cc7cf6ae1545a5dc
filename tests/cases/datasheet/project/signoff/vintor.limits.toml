# A small locked limits file for the datasheet's tests: two corners, four rows.
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "tc_corner"
figure = "tc.tc_ppm"
max = 40.0
unit = "ppm/C"
corners = ["tt", "ss_cold"]
about = "Box-method TC after trim, -40 to 125 C, at each corner"

[[spec]]
name = "noise"
figure = "noise.vn_uvrms"
max = 150.0
unit = "uVrms"
about = "Output noise integrated from 10 Hz to 100 kHz"

[[spec]]
name = "model_match"
figure = "model.vout_err_mv"
max = 2.0
unit = "mV"
about = "Largest difference of the model's Vout(T) from the simulated one, -40 to 125 C"

[[spec]]
name = "noise_stretch"
figure = "noise.vn_uvrms"
max = 80.0
unit = "uVrms"
stretch = true
corners = ["tt"]
about = "Stretch: output noise 10 Hz to 100 kHz at typical"
