* channel bench: Sdd21 of the 12 mm trace alone
.include ../channel/trace12mm.sp

* differential drive, 50 ohm each side
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp inp 50
rsn sn inn 50

xch inp inn outp outn trace12mm

* 50 ohm loads each side
rlp outp 0 50
rln outn 0 50

.control
ac dec 100 1k 10g
let sdd21_db = db(2 * (v(outp) - v(outn)))
meas ac sdd21_dc_db find sdd21_db at=1e3
meas ac sdd21_62m_db find sdd21_db at=62.5e6
meas ac sdd21_250m_db find sdd21_db at=250e6
meas ac sdd21_1g_db find sdd21_db at=1e9
meas ac sdd21_2g_db find sdd21_db at=2e9
.endc

.end
