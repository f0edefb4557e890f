# Five sg13g2_a21oi_2 stages entered at B1, each into 1500 um of branched Metal2: a trunk, a branch to the
# next stage and three branches to sg13g2_inv_4 loads, two of them from the middle of earlier branches.
# Legal at tt, ss and ff.
corners = ["tt", "ss", "ff"]
input_slew = 0.1  # ns
load = 0.02  # pF

[[stage]]
cell = "sg13g2_a21oi_2"
pin = "B1"
sides = { A1 = 0, A2 = 0 }

[[stage]]
cell = "sg13g2_a21oi_2"
pin = "B1"
sides = { A1 = 0, A2 = 0 }

[[stage]]
cell = "sg13g2_a21oi_2"
pin = "B1"
sides = { A1 = 0, A2 = 0 }

[[stage]]
cell = "sg13g2_a21oi_2"
pin = "B1"
sides = { A1 = 0, A2 = 0 }

[[stage]]
cell = "sg13g2_a21oi_2"
pin = "B1"
sides = { A1 = 0, A2 = 0 }

# the net after each stage, the last one to out: shares of the trunk, the branch to the next stage and
# the branches to the three load inverters; the second starts at the middle of the branch to the next
# stage and the third at the middle of the first load's branch
[[net]]
layer = "Metal2"
length_um = 1500
shares = [0.4847, 0.0432, 0.3322, 0.1046, 0.0353]
taps = [1, 2]

[[net]]
layer = "Metal2"
length_um = 1500
shares = [0.4847, 0.0432, 0.3322, 0.1046, 0.0353]
taps = [1, 2]

[[net]]
layer = "Metal2"
length_um = 1500
shares = [0.4847, 0.0432, 0.3322, 0.1046, 0.0353]
taps = [1, 2]

[[net]]
layer = "Metal2"
length_um = 1500
shares = [0.4847, 0.0432, 0.3322, 0.1046, 0.0353]
taps = [1, 2]

[[net]]
layer = "Metal2"
length_um = 1500
shares = [0.4847, 0.0432, 0.3322, 0.1046, 0.0353]
taps = [1, 2]
