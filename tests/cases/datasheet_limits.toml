# corners and rows for the datasheet tests, shaped like the project's limits file

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddl = 1.2}

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 3.0
temp = -40
res = "wcs"
cap = "wcs"
params = {vddl = 1.08}

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.6
temp = 100
res = "bcs"
cap = "bcs"
params = {vddl = 1.32}

[[spec]]
name = "offset"
figure = "chop.offset_uv"
max = 60
unit = "uV"
samples = 2
about = "input offset, worst mismatch sample"

[[spec]]
name = "offset_stretch"
figure = "chop.offset_uv"
max = 20
unit = "uV"
samples = 2
stretch = true
about = "the same against the stretch limit"

[[spec]]
name = "gain"
figure = "gain.gain_error_pct"
max = 1
unit = "%"
at = {vsn = [-0.05, 0.05]}
about = "incremental gain error"

[[spec]]
name = "settling"
figure = "step.settle_us"
max = 100
unit = "us"
about = "10 mV step to 1 %"

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
about = "worst setup slack"

[[spec]]
name = "model_ripple"
figure = "model.ripple_error_pct"
max = 25
unit = "%"
corners = ["tt"]
samples = 2
about = "model ripple against the transistors"
