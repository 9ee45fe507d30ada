# Codes for the lane script's tests
[tt]
boost = 5
vt = 26
delay = 8
trims = { ap = 16, az = 17, an = 15, bp = 0, bz = 31, bn = 16 }
