* Duty-cycle corrector

.subckt dcc clk clkb fall vdd vss

* low-pass filters
xrfp clk mp vss sky130_fd_pr__res_high_po_0p35 l=100 $ about 100 kohm, with xcfp a 90 ns pole that leaves under 1 mV of ripple
xcfp mp vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ 0.9 pF
xrfn clkb mn vss sky130_fd_pr__res_high_po_0p35 l=100 $ matches xrfp
xcfn mn vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ matches xcfp

* bias
xbref bref vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ near 2 uA from the rails alone
xbdiode bref bref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, for a quiet mirror
xtail tail bref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirrors xbdiode

* amplifier
* fall drops while clk's mean sits above clkb's, which delays clk's rising edge and shortens its high time.
xinn d1 mn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps the tail above 0.15 V at ss_cold
xinp fall mp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xinn
xloadd d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, for output resistance and gain
xloado fall d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xloadd

* loop capacitor
xcloop fall vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, sets the loop's slow pole
cwfall fall vss 10f $ route to the two duty stages

.ends dcc
