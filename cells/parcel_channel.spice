* parcel_channel: the top level of parcel-csa. It only wires the leaf blocks;
* decks .include this file (it is not a [library] cell, so a drawn leaf is
* never hidden behind it).
*
* parcel_channel_open is the channel with the preamplifier's feedback loop
* open between OUT_PA (stage 2's output) and FB (the far end of Cf || Rf):
* the loop bench puts its probe there and nowhere else (design review F1),
* and the noise bench joins the two itself so that it can add res_xhigh_po's
* missing body noise between IN and FB (F15). FB_SH is the far end of the
* shaper's feedback network, which the shaper's loop bench breaks from OUT_SH.
* parcel_channel is parcel_channel_open with FB joined to OUT_PA and FB_SH
* to OUT_SH.
*
* Ports: VDD VSS supply 1.62..1.98 V; IN detector wire (electrons are signal);
* OUT into 10 pF, falls for signal, 2.2 mV/fC at tt; TEST_EN test mode
* (1: TEST_IN drives Cinj, monitor on); TEST_IN Cinj's bottom plate; IMON
* 1/100 of the preamp tail current into a tester held at 0.9 V; TRIM4..TRIM0
* the shaper's trim code, two's complement, 0 nominal. TEST_EN and TRIM hold
* low through the channel's own pull-downs when left undriven.

.subckt parcel_channel_open VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ OUT_PA FB OUT_SH FB_SH
xref VDD VSS IREF cgm_ref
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
.ends parcel_channel_open

.subckt parcel_channel VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
xo VDD VSS IN OUT TEST_EN TEST_IN IMON TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUT_PA OUT_PA OUT_SH OUT_SH
+ parcel_channel_open
.ends parcel_channel
