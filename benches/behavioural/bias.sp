* Bias, behavioural
.subckt bias nb_ctle nb_clkrx vcm_ref vdd vss

* gate of a W=4 L=1 diode at 100 uA, and the CTLE load common mode
bctle openctle vss v = 1.05
bclkrx openclkrx vss v = 1.05
bvcm openvcm vss v = v(vdd,vss) - 0.4
rctle openctle nb_ctle 1k
rclkrx openclkrx nb_clkrx 1k
rvcm openvcm vcm_ref 1k
.ends bias
