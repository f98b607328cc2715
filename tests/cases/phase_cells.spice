* Stand-in dividers for the longest-phase bench's tests
.subckt bd33_div2t_1 CLK Q VDD VSS
r1 CLK n1 1k
r2 n1 Q 1k
.ends
.subckt bd33_div2_1 CLK Q VDD VSS
r1 m_x m_y 1k
r2 s_x s_y 1k
r3 s_y Q 1k
.ends
.subckt bd33_div2w_1 CLK Q VSS VDD
r1 CLK Q 1k
.ends
