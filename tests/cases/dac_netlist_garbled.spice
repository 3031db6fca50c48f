* dac, one wiring capacitor with an unreadable value
.subckt dac tp tn
X0 tp bp0 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 tp bp0 5.0.1f
.ends
