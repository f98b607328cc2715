* one good inverter and subcircuits that each hold one line the hand calculation cannot read
.subckt bd33_inverter A Y VDD VSS
X0 Y A VDD VDD sg13_hv_pmos ad=0.2584p pd=2.2u as=0.2584p ps=2.2u w=0.76u l=0.45u
X1 Y A VSS VSS sg13_hv_nmos ad=0.2584p pd=2.2u as=0.2584p ps=2.2u w=0.76u l=0.45u
C0 Y VSS 1f
C1 A Y 0.5f
.ends bd33_inverter
.subckt bd33_resistor A Y VDD VSS
X0 Y A VDD VDD sg13_hv_pmos ad=0.2584p pd=2.2u as=0.2584p ps=2.2u w=0.76u l=0.45u
R0 A Y 1k
.ends bd33_resistor
.subckt bd33_no_area A Y VDD VSS
X0 Y A VDD VDD sg13_hv_pmos pd=2.2u as=0.2584p ps=2.2u w=0.76u l=0.45u
.ends bd33_no_area
.subckt bd33_bad_value A Y VDD VSS
C0 Y VSS 1fF2
.ends bd33_bad_value
.subckt bd33_other_model A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2584p pd=2.2u as=0.2584p ps=2.2u w=0.76u l=0.45u
.ends bd33_other_model
