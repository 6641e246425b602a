.include vtoi.sp
.include band_dac.sp
.include ring.sp

.subckt core vdd vss vtune ibias sleep sleep_b bypass bypass_b d0 d1 d2 d3 d4 d5 out
Xvtoi vdd vss vtune sleep sleep_b pfine nfine vtoi
Xband_dac vdd vss ibias sleep sleep_b bypass bypass_b d0 d1 d2 d3 d4 d5 pcoarse ncoarse band_dac
Xring vdd vss pcoarse ncoarse pfine nfine sleep sleep_b out ring
.ends
