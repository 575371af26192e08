kind = "analog"

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 1OO
