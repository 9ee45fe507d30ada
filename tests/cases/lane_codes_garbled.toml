# Codes for the lane script's tests: a VT code beyond the DAC and a trim missing
[tt]
boost = 5
vt = 64
delay = 8
trims = { ap = 16, az = 17, an = 15, bp = 0, bz = 31 }
