kind = "analog"

[[spec]]
name = "startup_slow"
figure = "startup.slow_settle_us"
max = 100

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 80
unit = "us"
