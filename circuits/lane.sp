* iwashi-pam lane
.subckt lane
+ msb_even3 msb_even2 msb_even1 msb_even0 msb_odd3 msb_odd2 msb_odd1 msb_odd0
+ lsb_even3 lsb_even2 lsb_even1 lsb_even0 lsb_odd3 lsb_odd2 lsb_odd1 lsb_odd0
+ ck ckb rst_tx rst_rx
+ bst2 bst1 bst0 vt5 vt4 vt3 vt2 vt1 vt0 delay3 delay2 delay1 delay0
+ trim_ap4 trim_ap3 trim_ap2 trim_ap1 trim_ap0 trim_az4 trim_az3 trim_az2 trim_az1 trim_az0
+ trim_an4 trim_an3 trim_an2 trim_an1 trim_an0 trim_bp4 trim_bp3 trim_bp2 trim_bp1 trim_bp0
+ trim_bz4 trim_bz3 trim_bz2 trim_bz1 trim_bz0 trim_bn4 trim_bn3 trim_bn2 trim_bn1 trim_bn0
+ cal sel
+ rx_a_msb3 rx_a_msb2 rx_a_msb1 rx_a_msb0 rx_a_lsb3 rx_a_lsb2 rx_a_lsb1 rx_a_lsb0
+ rx_b_msb3 rx_b_msb2 rx_b_msb1 rx_b_msb0 rx_b_lsb3 rx_b_lsb2 rx_b_lsb1 rx_b_lsb0
+ clk250 clk250_tx dll_lock clk125_rx vdd_tx vdd_rx vdd_ck vss

* transmit word clocks
xtxdiv ck ckb rst_tx load clk250_tx clk125_tx vdd_tx vss txdiv
cw_clk125 clk125_tx vss 10f $ estimated route to the transmit logic

* serialisers
xser_me msb_even3 msb_even2 msb_even1 msb_even0 load ck ckb ser_me vdd_tx vss ser4
xser_mo msb_odd3 msb_odd2 msb_odd1 msb_odd0 load ck ckb ser_mo vdd_tx vss ser4
xser_le lsb_even3 lsb_even2 lsb_even1 lsb_even0 load ck ckb ser_le vdd_tx vss ser4
xser_lo lsb_odd3 lsb_odd2 lsb_odd1 lsb_odd0 load ck ckb ser_lo vdd_tx vss ser4
cw_load load vss 8f $ estimated route to the four serialisers
cw_ser_me ser_me vss 3f $ estimated route to the mux
cw_ser_mo ser_mo vss 3f $ estimated route to the mux
cw_ser_le ser_le vss 3f $ estimated route to the mux
cw_ser_lo ser_lo vss 3f $ estimated route to the mux

* half-rate muxes
xmux_m ser_me ser_mo ck ckb tx_b1 vdd_tx vss mux2
xmux_l ser_le ser_lo ck ckb tx_b0 vdd_tx vss mux2

* data driver and transmit pads
* The SST makes its own complements, so tx_b1b and tx_b0b are only its test points.
xsst tx_b1 tx_b0 tx_b1b tx_b0b sst_p sst_n vdd_tx vss sst
xpad_txp pad_txp sst_p vdd_tx vss pad
xpad_txn pad_txn sst_n vdd_tx vss pad

* forwarded-clock driver and its pads
xclkdrv ck ckb clkdrv_p clkdrv_n vdd_ck vss clkdrv
xpad_ctxp pad_ctxp clkdrv_p vdd_ck vss pad
xpad_ctxn pad_ctxn clkdrv_n vdd_ck vss pad

* package traces
xchan_data pad_txp pad_txn pad_rxp pad_rxn trace12mm
xchan_clk pad_ctxp pad_ctxn pad_crxp pad_crxn trace12mm

* receive pads
xpad_rxp pad_rxp rxp vdd_rx vss pad
xpad_rxn pad_rxn rxn vdd_rx vss pad
xpad_crxp pad_crxp crxp vdd_ck vss pad
xpad_crxn pad_crxn crxn vdd_ck vss pad

* front end
xterm rxp rxn vdd_rx vss term
xdivider rxp rxn gp gn ref vdd_rx vss divider
xctle gp gn ref cal outp outn bst2 bst1 bst0 nb_ctle vdd_rx vss ctle
xbias nb_ctle nb_clkrx vcm_ref vdd_rx vss bias
xdac vt5 vt4 vt3 vt2 vt1 vt0 vcm_ref vtp vtn vzp vzn vdd_rx vss dac
xroute outp outn vtp vtn vzp vzn vss route

* slicers, phase A on clk and phase B on clkb
xsl_a_p outp outn vtp vtn clk trim_ap4 trim_ap3 trim_ap2 trim_ap1 trim_ap0 sl_a_p_p sl_a_p_n vdd_rx vss slicer
xsl_a_z outp outn vzp vzn clk trim_az4 trim_az3 trim_az2 trim_az1 trim_az0 sl_a_z_p sl_a_z_n vdd_rx vss slicer
xsl_a_n outp outn vtn vtp clk trim_an4 trim_an3 trim_an2 trim_an1 trim_an0 sl_a_n_p sl_a_n_n vdd_rx vss slicer
xsl_b_p outp outn vtp vtn clkb trim_bp4 trim_bp3 trim_bp2 trim_bp1 trim_bp0 sl_b_p_p sl_b_p_n vdd_rx vss slicer
xsl_b_z outp outn vzp vzn clkb trim_bz4 trim_bz3 trim_bz2 trim_bz1 trim_bz0 sl_b_z_p sl_b_z_n vdd_rx vss slicer
xsl_b_n outp outn vtn vtp clkb trim_bn4 trim_bn3 trim_bn2 trim_bn1 trim_bn0 sl_b_n_p sl_b_n_n vdd_rx vss slicer

* decision latches
xsr_a_p sl_a_p_n sl_a_p_p t2_a t2b_a vdd_rx vss srlatch
xsr_a_z sl_a_z_n sl_a_z_p t1_a t1b_a vdd_rx vss srlatch
xsr_a_n sl_a_n_n sl_a_n_p t0_a t0b_a vdd_rx vss srlatch
xsr_b_p sl_b_p_n sl_b_p_p t2_b t2b_b vdd_rx vss srlatch
xsr_b_z sl_b_z_n sl_b_z_p t1_b t1b_b vdd_rx vss srlatch
xsr_b_n sl_b_n_n sl_b_n_p t0_b t0b_b vdd_rx vss srlatch
cw_t2b_a t2b_a vss 2f $ unused latch output, local wire
cw_t1b_a t1b_a vss 2f $ unused latch output, local wire
cw_t0b_a t0b_a vss 2f $ unused latch output, local wire
cw_t2b_b t2b_b vss 2f $ unused latch output, local wire
cw_t1b_b t1b_b vss 2f $ unused latch output, local wire
cw_t0b_b t0b_b vss 2f $ unused latch output, local wire

* decode
* sel switches the decode apart from the CTLE's cal, so that the zero slicers can be trimmed at zero input
* with b1 = t1.
xdec_a t2_a t1_a t0_a sel b1_a b0_a vdd_rx vss decode
xdec_b t2_b t1_b t0_b sel b1_b b0_b vdd_rx vss decode
cw_b1_a b1_a vss 4f $ estimated route to the demux
cw_b0_a b0_a vss 4f $ estimated route to the demux
cw_b1_b b1_b vss 4f $ estimated route to the demux
cw_b0_b b0_b vss 4f $ estimated route to the demux

* demuxes and receive word clock
xrxdiv clk clkb rst_rx ck2 ck4 ck2a ck4a clk250 vdd_rx vss rxdiv
xdmx_a_msb b1_a clk ck2a ck4a rx_a_msb3 rx_a_msb2 rx_a_msb1 rx_a_msb0 vdd_rx vss demux4
xdmx_a_lsb b0_a clk ck2a ck4a rx_a_lsb3 rx_a_lsb2 rx_a_lsb1 rx_a_lsb0 vdd_rx vss demux4
xdmx_b_msb b1_b clkb ck2 ck4 rx_b_msb3 rx_b_msb2 rx_b_msb1 rx_b_msb0 vdd_rx vss demux4
xdmx_b_lsb b0_b clkb ck2 ck4 rx_b_lsb3 rx_b_lsb2 rx_b_lsb1 rx_b_lsb0 vdd_rx vss demux4
cw_ck2 ck2 vss 8f $ estimated route to the phase B demuxes
cw_ck4 ck4 vss 8f $ estimated route to the phase B demuxes
cw_ck2a ck2a vss 8f $ estimated route to the phase A demuxes
cw_ck4a ck4a vss 8f $ estimated route to the phase A demuxes

* forwarded-clock path
xclkrx crxp crxn ckp ckn nb_clkrx vdd_ck vss clkrx
xc2c ckp ckn ckc ckcb vdd_ck vss c2c
xdll ckc ckcb rst_rx vbp vbn dll_lock vdd_ck vss dll
xtrim ckc delay3 delay2 delay1 delay0 vbp vbn cktrim vdd_ck vss trim
xclkbuf cktrim clk clkb vdd_ck vss clkbuf
cw_ckp ckp vss 5f $ estimated local wire
cw_ckn ckn vss 5f $ estimated local wire
cw_ckc ckc vss 10f $ estimated route to the trim, the DLL and the receive divider
cw_ckcb ckcb vss 10f $ estimated route to the DLL
cw_cktrim cktrim vss 5f $ estimated local wire
cw_dll_lock dll_lock vss 2f $ lock flag, local wire
cw_clk clk vss 30f $ estimated route along three slicers and the RX divider
cw_clkb clkb vss 30f $ estimated route along three slicers and the RX divider

* common receive clock
* The forwarded clock divided by eight ahead of the trims, so every lane's word crosses into
* one 125 MHz domain whatever its own trim.
xrxdiv125 ckc ckcb rst_rx rx_load rx_clk250 clk125_rx vdd_ck vss txdiv
cw_rx_load rx_load vss 2f $ unused load strobe, local wire
cw_rx_clk250 rx_clk250 vss 2f $ unused 250 MHz output, local wire
cw_clk125_rx clk125_rx vss 10f $ estimated route to the receive FIFOs
.ends lane

