# Synthetic conversions for the measurement tests. Times in ns.

[line]
intervals = [0.1, 0.12, 0.15, 0.2, 0.3, 0.5, 0.7, 1.0, 1.25, 1.5]
stretch = 129.0
offset = 8.0            # output time at zero interval, so the intercept is 8 / 129 ns
bow = [0.0, 0.4, 0.0, 0.0, -0.9, 0.0, 0.0, 0.0, 0.0, 0.0]   # output-time error added to each, ns

[waves]
frame = 250.0
first_start = 20.0
edge = 0.05
level = 1.8
step = 0.01
