* Threshold DAC

.subckt dac code5 code4 code3 code2 code1 code0 vcm_ref vtp vtn vzp vzn vdd vss

* span string
* One current runs down the string, and the sink loop below holds the string's midpoint on vcm_ref, so both half
* spans are that current through matched resistors. The current is vdd - vcm_ref, a quarter of vdd, over xrtop and
* xrhi, so each half span is an eighth of vdd and the full scale follows the data levels, which the transmitter
* also sets from vdd. At 1.71 V each ladder spans 64 steps of 3.3 mV and vtp - vtn moves 6.6 mV a step.
xrtop vdd spanhi vss sky130_fd_pr__res_high_po_1p41 l=3.2 $ 1.02 kohm, equal to xrhi, so spanhi sits halfway from vcm_ref to vdd
xrhi spanhi mid vss sky130_fd_pr__res_high_po_1p41 l=3.2 $ 1.02 kohm, about 210 uA, 20 times the ladder current so that its load costs under a step
xrlo mid spanlo vss sky130_fd_pr__res_high_po_1p41 l=3.2 $ matches xrhi
xsink spanlo sinkg vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ takes the string current with its gate near 1.05 V, inside the amplifier's output range
xcspanhi spanhi vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF against switching glitches
xcmid vcm_ref vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF against switching glitches
xcspanlo spanlo vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF against switching glitches

* sink loop
xerra errd mid errt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, for gain and a small offset between mid and vcm_ref
xerrb sinkg vcm_ref errt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xerra
xerrpa errd errd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so that errd sits near sinkg and the pair's drains match, for a small systematic offset
xerrpb sinkg errd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xerrpa
xrerrt1 errt errt1 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit of the 80 kohm tail, about 10 uA
xrerrt2 errt1 errt2 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrerrt3 errt2 errt3 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrerrt4 errt3 vss vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xcerr sinkg spanlo sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF Miller capacitor, splits the poles against the 1 pF on spanlo

* code inverters
xinvp5 codeb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum drive
xinvn5 codeb5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ static, minimum drive
xinvp4 codeb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum drive
xinvn4 codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ static, minimum drive
xinvp3 codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum drive
xinvn3 codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ static, minimum drive
xinvp2 codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum drive
xinvn2 codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ static, minimum drive
xinvp1 codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum drive
xinvn1 codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ static, minimum drive
xinvp0 codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum drive
xinvn0 codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ static, minimum drive

* ladder to vtp
* Every leg is two 20 kohm units behind a transmission gate, the terminating leg included, so the switch
* resistance adds equally to every 2R and the binary weights hold.
xtermpp termp vss vcm_ref vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ always on, matches the leg switches
xtermpn termp vdd vcm_ref vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ always on, matches the leg switches
xrtermpa nodep0 rtermp vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrtermpb rtermp termp vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrpleg0a nodep0 rlegp0 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrpleg0b rlegp0 swp0 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xsp0onp swp0 codeb0 spanhi vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, so that at ss_cold its resistance on the low tap is under 1 % of the 40 kohm leg and both ladders keep equal weights
xsp0onn swp0 code0 spanhi vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ completes the transmission gate
xsp0offp swp0 code0 vcm_ref vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches xsp0onp
xsp0offn swp0 codeb0 vcm_ref vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xsp0onn
xrpser0 nodep0 nodep1 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrpleg1a nodep1 rlegp1 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrpleg1b rlegp1 swp1 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xsp1onp swp1 codeb1 spanhi vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, so that at ss_cold its resistance on the low tap is under 1 % of the 40 kohm leg and both ladders keep equal weights
xsp1onn swp1 code1 spanhi vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ completes the transmission gate
xsp1offp swp1 code1 vcm_ref vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches xsp1onp
xsp1offn swp1 codeb1 vcm_ref vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xsp1onn
xrpser1 nodep1 nodep2 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrpleg2a nodep2 rlegp2 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrpleg2b rlegp2 swp2 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xsp2onp swp2 codeb2 spanhi vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, so that at ss_cold its resistance on the low tap is under 1 % of the 40 kohm leg and both ladders keep equal weights
xsp2onn swp2 code2 spanhi vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ completes the transmission gate
xsp2offp swp2 code2 vcm_ref vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches xsp2onp
xsp2offn swp2 codeb2 vcm_ref vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xsp2onn
xrpser2 nodep2 nodep3 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrpleg3a nodep3 rlegp3 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrpleg3b rlegp3 swp3 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xsp3onp swp3 codeb3 spanhi vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, so that at ss_cold its resistance on the low tap is under 1 % of the 40 kohm leg and both ladders keep equal weights
xsp3onn swp3 code3 spanhi vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ completes the transmission gate
xsp3offp swp3 code3 vcm_ref vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches xsp3onp
xsp3offn swp3 codeb3 vcm_ref vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xsp3onn
xrpser3 nodep3 nodep4 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrpleg4a nodep4 rlegp4 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrpleg4b rlegp4 swp4 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xsp4onp swp4 codeb4 spanhi vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, so that at ss_cold its resistance on the low tap is under 1 % of the 40 kohm leg and both ladders keep equal weights
xsp4onn swp4 code4 spanhi vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ completes the transmission gate
xsp4offp swp4 code4 vcm_ref vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches xsp4onp
xsp4offn swp4 codeb4 vcm_ref vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xsp4onn
xrpser4 nodep4 vtp vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrpleg5a vtp rlegp5 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrpleg5b rlegp5 swp5 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xsp5onp swp5 codeb5 spanhi vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, so that at ss_cold its resistance on the low tap is under 1 % of the 40 kohm leg and both ladders keep equal weights
xsp5onn swp5 code5 spanhi vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ completes the transmission gate
xsp5offp swp5 code5 vcm_ref vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches xsp5onp
xsp5offn swp5 codeb5 vcm_ref vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xsp5onn
xcvtp vtp vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF holds the reference against StrongARM kickback

* ladder to vtn
xtermnp termn vss vcm_ref vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ always on, matches the leg switches
xtermnn termn vdd vcm_ref vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ always on, matches the leg switches
xrtermna noden0 rtermn vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrtermnb rtermn termn vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrnleg0a noden0 rlegn0 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrnleg0b rlegn0 swn0 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xsn0onp swn0 codeb0 spanlo vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, so that at ss_cold its resistance on the low tap is under 1 % of the 40 kohm leg and both ladders keep equal weights
xsn0onn swn0 code0 spanlo vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ completes the transmission gate
xsn0offp swn0 code0 vcm_ref vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches xsn0onp
xsn0offn swn0 codeb0 vcm_ref vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xsn0onn
xrnser0 noden0 noden1 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrnleg1a noden1 rlegn1 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrnleg1b rlegn1 swn1 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xsn1onp swn1 codeb1 spanlo vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, so that at ss_cold its resistance on the low tap is under 1 % of the 40 kohm leg and both ladders keep equal weights
xsn1onn swn1 code1 spanlo vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ completes the transmission gate
xsn1offp swn1 code1 vcm_ref vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches xsn1onp
xsn1offn swn1 codeb1 vcm_ref vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xsn1onn
xrnser1 noden1 noden2 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrnleg2a noden2 rlegn2 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrnleg2b rlegn2 swn2 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xsn2onp swn2 codeb2 spanlo vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, so that at ss_cold its resistance on the low tap is under 1 % of the 40 kohm leg and both ladders keep equal weights
xsn2onn swn2 code2 spanlo vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ completes the transmission gate
xsn2offp swn2 code2 vcm_ref vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches xsn2onp
xsn2offn swn2 codeb2 vcm_ref vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xsn2onn
xrnser2 noden2 noden3 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrnleg3a noden3 rlegn3 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrnleg3b rlegn3 swn3 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xsn3onp swn3 codeb3 spanlo vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, so that at ss_cold its resistance on the low tap is under 1 % of the 40 kohm leg and both ladders keep equal weights
xsn3onn swn3 code3 spanlo vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ completes the transmission gate
xsn3offp swn3 code3 vcm_ref vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches xsn3onp
xsn3offn swn3 codeb3 vcm_ref vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xsn3onn
xrnser3 noden3 noden4 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrnleg4a noden4 rlegn4 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrnleg4b rlegn4 swn4 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xsn4onp swn4 codeb4 spanlo vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, so that at ss_cold its resistance on the low tap is under 1 % of the 40 kohm leg and both ladders keep equal weights
xsn4onn swn4 code4 spanlo vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ completes the transmission gate
xsn4offp swn4 code4 vcm_ref vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches xsn4onp
xsn4offn swn4 codeb4 vcm_ref vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xsn4onn
xrnser4 noden4 vtn vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrnleg5a vtn rlegn5 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xrnleg5b rlegn5 swn5 vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ 20 kohm unit
xsn5onp swn5 codeb5 spanlo vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, so that at ss_cold its resistance on the low tap is under 1 % of the 40 kohm leg and both ladders keep equal weights
xsn5onn swn5 code5 spanlo vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ completes the transmission gate
xsn5offp swn5 code5 vcm_ref vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches xsn5onp
xsn5offn swn5 codeb5 vcm_ref vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xsn5onn
xcvtn vtn vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF holds the reference against StrongARM kickback

* zero pair
* Each zero reference sees the ladder's own 20 kohm output resistance and decoupling, so kickback settles alike on
* every reference pair.
xrzp vcm_ref vzp vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ equal to the ladder output resistance
xrzn vcm_ref vzn vss sky130_fd_pr__res_high_po_0p35 l=19.15 $ equal to the ladder output resistance
xcvzp vzp vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, as on vtp
xcvzn vzn vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, as on vtp

.ends dac
