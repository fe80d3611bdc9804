include = "limits.toml"

[[spec]]
name = "cmp_ready"
figure = "cmp.ready_margin_ns"
min = 1
unit = "ns"

[[spec]]
name = "cmp_offset"
figure = "cmp.offset_mv"
max = 1
samples = 30
statistic = "sigma"
corners = ["tt"]
reason = "test"

[[spec]]
name = "cmp_kick"
figure = "cmp.tap_kick_mv"
max = 1
