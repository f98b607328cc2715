* Five stand-in dividers that name the latch nets, for the quiet-output bench's tests
.subckt bd33_div2_1 CLK Q VDD VSS
r1 m_x m_y 1k
r2 s_x s_y 1k
r3 s_y Q 1k
.ends
.subckt bd33_div2h10_1 CLK Q VDD VSS
r1 m_x m_y 1k
r2 m_f m_x 1k
r3 s_x s_y 1k
r4 s_f s_x 1k
r5 s_y Q 1k
.ends
.subckt bd33_div2h15_1 CLK Q VDD VSS
r1 m_x m_y 1k
r2 m_f m_x 1k
r3 s_x s_y 1k
r4 s_f s_x 1k
r5 s_y Q 1k
.ends
.subckt bd33_div2h20_1 CLK Q VDD VSS
r1 m_x m_y 1k
r2 m_f m_x 1k
r3 s_x s_y 1k
r4 s_f s_x 1k
r5 s_y Q 1k
.ends
.subckt bd33_div2t_1 CLK Q VDD VSS
r1 a b 1k
r2 qb Q 1k
.ends
