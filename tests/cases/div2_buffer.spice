* a "divider" that is only a buffer, so Q follows CLK
.subckt bd33_div2_buffer CLK Q VDD VSS
X0 mid CLK VDD VDD sg13_hv_pmos w=0.76u l=0.45u
X1 mid CLK VSS VSS sg13_hv_nmos w=0.76u l=0.45u
X2 Q mid VDD VDD sg13_hv_pmos w=0.76u l=0.45u
X3 Q mid VSS VSS sg13_hv_nmos w=0.76u l=0.45u
.ends bd33_div2_buffer
