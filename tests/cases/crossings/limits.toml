# limits of the test configuration
[[spec]]
name = "cmp_resolve"
figure = "cmp.resolve_ns"
max = 5
unit = "ns"
corners = ["slow"]
reason = "test"

[[spec]]
name = "resolve_stretch"
figure = "cmp.resolve_ns"
max = 1
stretch = true
