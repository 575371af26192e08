kind = "analog"

[[spec]]
name = "startup"
figure = "startup.settle_us"
min = 0
