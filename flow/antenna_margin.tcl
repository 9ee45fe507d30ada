# Antenna repair with a margin after global route

# Give a diode to every net within 20 % of the antenna limit.
# Detailed route's wires run longer than global route's, and each violation left after detailed route costs
# another whole detailed route with its pin access.
repair_antennas -ratio_margin 20 -iterations 3
check_placement -verbose
