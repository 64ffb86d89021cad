* Ring of stand-in cells
.subckt ring vdd vss vctrl ref_p ref_n msel mselb out_p out_n tap1 tap2 tap3 tap4 tap1b b0 b1 b2 b3 b4 b5
Xmux vdd vss out_n out_p ref_p ref_n msel mselb m_p m_n injmux
X1 vdd vss vctrl m_p m_n tap1 tap1b delay_cell
X2 vdd vss vctrl tap1 tap1b tap2 c2_n delay_cell
X3 vdd vss vctrl tap2 c2_n tap3 c3_n delay_cell
X4 vdd vss vctrl tap3 c3_n out_p out_n delay_cell
Xb1 vss tap1 tap1b b0 b1 b2 b3 b4 b5 band_bank
Xb2 vss tap2 c2_n b0 b1 b2 b3 b4 b5 band_bank
Xb3 vss tap3 c3_n b0 b1 b2 b3 b4 b5 band_bank
Xb4 vss out_p out_n b0 b1 b2 b3 b4 b5 band_bank
Rt4 out_p tap4 1
.ends
