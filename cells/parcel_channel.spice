* parcel_channel: the top level of parcel-csa. It only wires the leaf blocks;
* decks .include this file (it is not a [library] cell, so a drawn leaf is
* never hidden behind it).
*
* parcel_channel_open is the channel with the preamplifier's feedback loop
* open between OUT_PA (stage 2's output) and FB (the far end of Cf || Rf):
* the loop bench puts its probe there and nowhere else (design review F1),
* and the noise bench joins the two itself so that it can add res_xhigh_po's
* missing body noise between IN and FB (F15).
* parcel_channel is parcel_channel_open with FB joined to OUT_PA.
*
* Ports: VDD VSS supply 1.62..1.98 V; IN detector wire (electrons are signal);
* OUT into 10 pF, falls for signal, 2.2 mV/fC at tt; TEST_EN test mode
* (1: TEST_IN drives Cinj, monitor on); TEST_IN Cinj's bottom plate; IMON
* 1/100 of the preamp tail current into a tester held at 0.9 V.

.subckt parcel_channel_open VDD VSS IN OUT TEST_EN TEST_IN IMON OUT_PA FB OUT_SH FB_SH
xref VDD VSS IREF cgm_ref
xbias VDD VSS IREF MON_EN IMON VBP VBPC VBN VBNC VREF_PA VREF_SH POR bias_dist
xctl VDD VSS TEST_EN PARK MON_EN test_ctrl
xflt VDD VSS VREF_PA VBP POR VF VBPF input_filter
xpa VDD VSS IN FB OUT_PA TEST_IN PARK VF VBPF VBPC VBN VBNC preamp_core
xsh VDD VSS OUT_PA OUT_SH FB_SH VREF_SH VBP VBPC VBN VBNC shaper
xbuf VDD VSS OUT_SH OUT VBN buffer
.ends parcel_channel_open

.subckt parcel_channel VDD VSS IN OUT TEST_EN TEST_IN IMON
xo VDD VSS IN OUT TEST_EN TEST_IN IMON OUT_PA OUT_PA OUT_SH OUT_SH parcel_channel_open
.ends parcel_channel
