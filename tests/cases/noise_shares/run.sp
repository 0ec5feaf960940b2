* noise_shares case: the channel and the bench's own elements
.subckt parcel_channel_open VDD VSS IN OUT
xpa VDD VSS IN FB OUT_PA VREF_PA preamp_core
xsh VDD VSS OUT_PA OUT shaper
.ends parcel_channel_open
xch VDD VSS IN OUT parcel_channel_open
rn_rf nz_rf 0 1meg
