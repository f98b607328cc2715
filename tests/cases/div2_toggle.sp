* divide-by-2 toggle test: {cell} at {corner}
.lib cornerMOShv.lib mos_{corner}
.include {netlist}
.temp {temp}
vdd VDD 0 {vdd}
vss VSS 0 0
vclk CLK 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
xdut CLK Q VDD VSS {cell}
cload Q 0 10f
.ic v(xdut.s_y)=0 v(xdut.s_x)={vdd} v(xdut.m_x)=0 v(xdut.m_y)={vdd}
.control
set num_threads=1
tran 10p 62n
meas tran high0 find v(Q) at=1.5n
meas tran high1 find v(Q) at=6.5n
meas tran low1 find v(Q) at=11.5n
meas tran high2 find v(Q) at=16.5n
meas tran low2 find v(Q) at=21.5n
meas tran high3 find v(Q) at=26.5n
meas tran low3 find v(Q) at=31.5n
meas tran high4 find v(Q) at=36.5n
meas tran low4 find v(Q) at=41.5n
meas tran high5 find v(Q) at=46.5n
meas tran low5 find v(Q) at=51.5n
meas tran high6 find v(Q) at=56.5n
meas tran low6 find v(Q) at=61.5n
.endc
.end
