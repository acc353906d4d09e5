kind = "analog"

[[spec]]
name = "detect"
figure = "timing.detect_us"
max = 0.5

[[spec]]
name = "thr_trimmed"
figure = "trim.thr_mv"
min = 20
max = 31   # mV
unit = "mV"

[corners]
names = ["tt"]
