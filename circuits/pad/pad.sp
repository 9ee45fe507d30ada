* Pad and ESD

.subckt pad pad core vdd vss

* ESD diodes
* 2 um x 15 um junctions keep the pair near 49 fF at mid-rail (tt), so most of the 200 fF stays pad metal.
* rs_int=0 as in the kit's own ESD wrappers, because the default sub-nanohm series resistance stalls the lane's transient.
xdvss vss pad sky130_fd_pr__diode_pw2nd_05v5 area=30 perim=34 rs_int=0
xdvdd pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=30 perim=34 rs_int=0

* Pad to core strap
* metal3, 10 um wide and 20 um long, about 0.1 ohm
rstrap pad core sky130_fd_pr__res_generic_m3 w=10u l=20u

* Pad metal
* estimated pad-metal capacitance, sized so that pad metal and diodes give 200 fF at 0.9 V (tt)
cw_pad pad vss 151f

.ends pad
