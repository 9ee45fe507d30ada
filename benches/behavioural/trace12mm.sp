* Package trace, behavioural
.subckt trace12mm inp inn outp outn
* Keep 60 ohm of DC loss a conductor, split about a lossless line of the trace's delay.
rhead_p inp midp_in 30
rhead_n inn midn_in 30
tline_p midp_in 0 midp_out 0 z0=50 td=84p
tline_n midn_in 0 midn_out 0 z0=50 td=84p
rtail_p midp_out outp 30
rtail_n midn_out outn 30
.ends trace12mm
