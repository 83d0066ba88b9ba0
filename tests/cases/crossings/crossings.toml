kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "cold"
process = "ss"
vdd = 3.0
temp = -40
res = "wcs"
cap = "wcs"
params = {vddd = 1.08}

[[corner]]
name = "hot"
process = "ff"
vdd = 3.6
temp = 85
res = "bcs"
cap = "bcs"
params = {vddd = 1.32}

[[bench]]
name = "channel"
deck = "benches/channel.sp"

[[bench]]
name = "csa_tb"
deck = "spice/tb/csa_tb.sp"

[[spec]]
name = "gain"
figure = "channel.gain_mv_fc"
min = 45
max = 55
unit = "mV/fC"
at = {ileak = [0, 2e-11]}

[[spec]]
name = "peaking_time"
figure = "channel.peak_time_us"
min = 1.6
max = 2.4
unit = "us"
at = {ileak = [0, 2e-11]}

[[spec]]
name = "csa_tb_tau_ns"
figure = "csa_tb.tau_ns"
stretch = true

[[spec]]
name = "csa_tb_b1"
figure = "csa_tb.b1"
stretch = true
