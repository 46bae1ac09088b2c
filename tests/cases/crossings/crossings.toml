# Two crossings of two benches

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "cold"
process = "ss"
vdd = 3.5
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { vclk = 1.26 }

[[corner]]
name = "hot"
process = "ff"
vdd = 3.1
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { vclk = 1.08 }

[[bench]]
name = "bias"
deck = "benches/bias.sp"

[[bench]]
name = "acquire"
deck = "benches/acquire.sp"
post = "python3 -m shroudhold.post acquire"

[[spec]]
name = "acquisition"
figure = "acquire.t_acq_ns"
max = 4
unit = "ns"

[[spec]]
name = "bias_flat"
figure = "bias.ir_spread_pct"
max = 10
unit = "%"
