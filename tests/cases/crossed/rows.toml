[[spec]]
name = "hold_current"
figure = "sh_current.hold_ua"
max = 12
corners = ["tt"]

[[spec]]
name = "settling"
figure = "settle.settle_ns"
max = 120
