# R6 in doc/design_review.rst: buf_8 drives 2000 um of Metal2 (5.07 kOhm, 338 fF) into xor2_1 at ss.
# The path is legal, since OpenSTA's max_transition and max_capacitance checks are clean at tt, ss and ff.
corners = ["ss", "ff"]
input_slew = 0.1  # ns
load = 0.01  # pF

[[stage]]
cell = "sg13g2_buf_8"
pin = "A"

[[stage]]
cell = "sg13g2_xor2_1"
pin = "A"
sides = { B = 0 }

# the net after each stage, the last one to out
[[net]]
layer = "Metal2"
length_um = 2000

[[net]]
layer = "Metal2"
length_um = 20
