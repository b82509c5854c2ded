include = "tests/cases/crossings/limits.toml"

[[spec]]
name   = "bias_ratio"
figure = "bias.max_ratio_error_pct"
max    = 5
corners = ["tt"]
reason = "typical plan values"

[[spec]]
name   = "pgate_headroom"
figure = "bias.pgate_v"
min    = 0.7
