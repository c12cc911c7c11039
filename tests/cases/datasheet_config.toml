include = "tests/cases/datasheet_limits.toml"

[[bench]]
name = "flow"
command = "true"
no_corners = "the flow times its own corners"

[[spec]]
name = "function_cross"
figure = "chop.vout_error_pct"
max = 1
unit = "%"
corners = ["slow_cold"]
at = {vdd = 3.6}
about = "output error at ss, -40 C, VDDA 3.6 V"

[[spec]]
name = "gain20"
figure = "gain.gain_error_pct"
max = 1
unit = "%"
at = {g20 = 1, vsn = [-0.05, 0.05]}
about = "closed-loop gain at gain 20"
