kind = "analog"

[[spec]]
name = "startup_slow"
figure = "startup.slow_settle_us"
max = 100
