* The channel of parcel_channel_open with bias_dist's IREF brought out to the
* port IREF and no cgm_ref, so that a bench can feed it from a fixed current
* for comparison with the constant-gm reference. Bench use only: the product's
* wiring is cells/parcel_channel.spice, which this must follow block for block.
.subckt parcel_channel_fixed VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ OUT_PA FB OUT_SH FB_SH IREF
xbias VDD VSS IREF MON_EN IMON VBP VBPC VBN VBNC VREF_PA VREF_SH POR
+ TR0 TR1 TR2 TR3 TR4 TR5 TR6 TR7 TR8 bias_dist
xctl VDD VSS TEST_EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PARK MON_EN
+ TR0 TR1 TR2 TR3 TR4 TR5 TR6 TR7 TR8 TC0 TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8 test_ctrl
xpd_en VDD VSS TEST_EN pulldown
xpd_t0 VDD VSS TRIM0 pulldown
xpd_t1 VDD VSS TRIM1 pulldown
xpd_t2 VDD VSS TRIM2 pulldown
xpd_t3 VDD VSS TRIM3 pulldown
xpd_t4 VDD VSS TRIM4 pulldown
xflt VDD VSS VREF_PA VBP POR VF VBPF input_filter
xpa VDD VSS IN FB OUT_PA TEST_IN PARK VF VBPF VBPC VBN VBNC preamp_core
xsh VDD VSS OUT_PA OUT_SH FB_SH VREF_SH VBP VBPC VBN VBNC
+ TR0 TR1 TR2 TR3 TR4 TR5 TR6 TR7 TR8 TC0 TC1 TC2 TC3 TC4 TC5 TC6 TC7 TC8 shaper
xbuf VDD VSS OUT_SH OUT VBN buffer
.ends parcel_channel_fixed
