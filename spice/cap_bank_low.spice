* cap_bank_low: capacitors that the range switches add in the low range
.subckt cap_bank_low vss c1p c1n c2ap c2an c2yp c2yn
xc_c1p c1p vss sky130_fd_pr__cap_mim_m3_1 w=104.1 l=104.1 $ 21.7 pf, with the high-range c1 and node capacitance the two outputs come out equal
xc_c1n c1n vss sky130_fd_pr__cap_mim_m3_1 w=104.1 l=104.1
xc_c2p c2yp c2ap sky130_fd_pr__cap_mim_m3_1 w=91 l=91 $ 16.6 pf, centres code 0 and 255 on the coverage limits over corners with the low-range compensation; bottom plate on the a side
xc_c2n c2yn c2an sky130_fd_pr__cap_mim_m3_1 w=91 l=91
cp_c2p c2ap vss 0.85p $ estimate, bottom plate of c2
cp_c2n c2an vss 0.85p $ estimate, bottom plate of c2
cw_c1p c1p vss 30f $ estimate, wire to the bank
cw_c1n c1n vss 30f
cw_c2yp c2yp vss 30f
cw_c2yn c2yn vss 30f
.ends cap_bank_low
