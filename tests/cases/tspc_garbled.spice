* A TSPC divider cut off before its .ends, for the Qcrit bench's tests
.subckt bd33_div2t_1 CLK Q VDD VSS
Xclkb_n clkb CLK VSS VSS sg13_hv_nmos w=0.810u l=0.450u
Xa_n a qb VSS VSS sg13_hv_nmos w=0.810u l=0.450u
Xb_p b clkp VDD VDD sg13_hv_pmos w=0.760u l=0.450u
