* The channel of parcel_channel_open with bias_dist's IREF brought out to the
* port IREF and no cgm_ref, so that a bench can feed it from a fixed current
* for comparison with the constant-gm reference. Bench use only: the product's
* wiring is cells/parcel_channel.spice, which this must follow block for block.
.subckt parcel_channel_fixed VDD VSS IN OUT TEST_EN TEST_IN IMON OUT_PA FB OUT_SH FB_SH IREF
xbias VDD VSS IREF MON_EN IMON VBP VBPC VBN VBNC VREF_PA VREF_SH POR bias_dist
xctl VDD VSS TEST_EN PARK MON_EN test_ctrl
xflt VDD VSS VREF_PA VBP POR VF VBPF input_filter
xpa VDD VSS IN FB OUT_PA TEST_IN PARK VF VBPF VBPC VBN VBNC preamp_core
xsh VDD VSS OUT_PA OUT_SH FB_SH VREF_SH VBP VBPC VBN VBNC shaper
xbuf VDD VSS OUT_SH OUT VBN buffer
.ends parcel_channel_fixed
