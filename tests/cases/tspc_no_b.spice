* A TSPC divider whose second stage lost its net b, for the Qcrit bench's tests
.subckt bd33_div2t_1 CLK Q VDD VSS
Xclkb_n clkb CLK VSS VSS sg13_hv_nmos w=0.810u l=0.450u
Xclkb_p clkb CLK VDD VDD sg13_hv_pmos w=1.520u l=0.450u
Xclkp_n clkp clkb VSS VSS sg13_hv_nmos w=0.810u l=0.450u
Xclkp_p clkp clkb VDD VDD sg13_hv_pmos w=1.520u l=0.450u
Xa_pd a_p qb VDD VDD sg13_hv_pmos w=1.520u l=0.450u
Xa_pc a clkp a_p VDD sg13_hv_pmos w=1.520u l=0.450u
Xa_n a qb VSS VSS sg13_hv_nmos w=0.810u l=0.450u
Xqb_p qb VSS VDD VDD sg13_hv_pmos w=1.520u l=0.450u
Xq_n Q qb VSS VSS sg13_hv_nmos w=0.760u l=0.450u
Xq_p Q qb VDD VDD sg13_hv_pmos w=0.760u l=0.450u
.ends bd33_div2t_1
