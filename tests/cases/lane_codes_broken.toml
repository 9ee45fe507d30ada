# Codes for the lane script's tests: not TOML
[tt
boost = 5
