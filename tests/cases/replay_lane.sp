* iwashi-pam lane at tt
.include /nokit/header.spice
.include /nokit/cells.spice
.include /nokit/channel/trace12mm.sp

vvdd_rx vdd_rx 0 {vdd}
vtrim_ap0 trim_ap0_source 0 0
vtrim_ap1 trim_ap1_source 0 {vdd}
vtrim_ap2 trim_ap2_source 0 0
vtrim_ap3 trim_ap3_source 0 0
vtrim_ap4 trim_ap4_source 0 {vdd}
vtrim_az0 trim_az0_source 0 {vdd}
vtrim_az1 trim_az1_source 0 0
vtrim_az2 trim_az2_source 0 0
vtrim_az3 trim_az3_source 0 0
vtrim_az4 trim_az4_source 0 {vdd}
vtrim_an0 trim_an0_source 0 0
vtrim_an1 trim_an1_source 0 0
vtrim_an2 trim_an2_source 0 0
vtrim_an3 trim_an3_source 0 0
vtrim_an4 trim_an4_source 0 0
vtrim_bp0 trim_bp0_source 0 {vdd}
vtrim_bp1 trim_bp1_source 0 {vdd}
vtrim_bp2 trim_bp2_source 0 {vdd}
vtrim_bp3 trim_bp3_source 0 {vdd}
vtrim_bp4 trim_bp4_source 0 {vdd}
vtrim_bz0 trim_bz0_source 0 0
vtrim_bz1 trim_bz1_source 0 0
vtrim_bz2 trim_bz2_source 0 0
vtrim_bz3 trim_bz3_source 0 0
vtrim_bz4 trim_bz4_source 0 {vdd}
vtrim_bn0 trim_bn0_source 0 0
vtrim_bn1 trim_bn1_source 0 0
vtrim_bn2 trim_bn2_source 0 0
vtrim_bn3 trim_bn3_source 0 {vdd}
vtrim_bn4 trim_bn4_source 0 0
vcal cal_source 0 0
vsel sel_source 0 0
.options klu method=gear reltol=1e-2 trtol=10 abstol=1e-9 vntol=1e-4 chgtol=1e-14 bypass=0 xtrtol=10
.tran 1p 82.500n 0 20p
.end
