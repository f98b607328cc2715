* Stand-in TSPC dividers for the longest-phase bench, written directly in SPICE with the
* library's device size; not drawn cells. D is the third stage's output, so the
* flip-flop toggles on each rising edge, and two inverters buffer CLK as the
* library's TSPC does. The leaky copy adds 2 GOhm from the floating nodes out
* and y to VSS, so that a held phase fails within the bench's ceiling.
.subckt tspc_core CLK Q VDD VSS out y
xb1p clkb CLK VDD VDD sg13_hv_pmos w=0.76u l=0.45u
xb1n clkb CLK VSS VSS sg13_hv_nmos w=0.76u l=0.45u
xb2p clki clkb VDD VDD sg13_hv_pmos w=0.76u l=0.45u
xb2n clki clkb VSS VSS sg13_hv_nmos w=0.76u l=0.45u
xp1 n1 out VDD VDD sg13_hv_pmos w=0.76u l=0.45u
xp2 x clki n1 VDD sg13_hv_pmos w=0.76u l=0.45u
xn3 x out VSS VSS sg13_hv_nmos w=0.76u l=0.45u
xp4 y clki VDD VDD sg13_hv_pmos w=0.76u l=0.45u
xn5 y x n2 VSS sg13_hv_nmos w=0.76u l=0.45u
xn6 n2 clki VSS VSS sg13_hv_nmos w=0.76u l=0.45u
xp7 out y VDD VDD sg13_hv_pmos w=0.76u l=0.45u
xn8 out clki n3 VSS sg13_hv_nmos w=0.76u l=0.45u
xn9 n3 y VSS VSS sg13_hv_nmos w=0.76u l=0.45u
xqp Q out VDD VDD sg13_hv_pmos w=0.76u l=0.45u
xqn Q out VSS VSS sg13_hv_nmos w=0.76u l=0.45u
.ends
.subckt tspc_stand_in CLK Q VDD VSS
xcore CLK Q VDD VSS out y tspc_core
.ends
.subckt tspc_leaky CLK Q VDD VSS
xcore CLK Q VDD VSS out y tspc_core
rout out VSS 2g
ry y VSS 2g
.ends
