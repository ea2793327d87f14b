* Erita modulator: whole circuit on transistors at one temperature (density, idd_ma, x1_min_v)
* Starts from the DC operating point under RST (2 us, DR-11), 16 settling clocks, then
* 256 counted clocks (2N, N = 128) at 2 MHz. The sinc2 weighting of BS is done by the
* post script (model/bitstream.py) on bs.txt; this deck prints the supply current over the
* counted clocks, X1's lowest voltage (DR-3) and the ranges of V1 and V2 (DR-1).
.include $ROOT/spice/erita_top.spice

* supplies: the 3.3 V and 1.2 V rails straight from their sources (a 1 ohm series resistor in
* each made ngspice stop at the first clock edges: design notes, whole modulator)
VDD  vdd 0 {vdd}
VDDD vddd 0 {vddd}
* VREF 1.2 V behind 1 kohm
VREF vrefs 0 1.2
RREF vrefs vref 1k
* 1.2 V CMOS inputs through 50 ohm with 5 ns edges: CLK 2 MHz rising at 0, RST high for
* the first 2 us (released at 2.005 us), TM = 0
VCLK clks 0 PULSE(0 {vddd} 0 5n 5n 245n 500n)
RCLK clks clk 50
VRST rsts 0 PWL(0 {vddd} 2u {vddd} 2.005u 0)
RRST rsts rst 50
VTM tms 0 0
RTM tms tm 50
* the test pad, unused at TM = 0: a 10 kohm path to 0.45 V stands for the tester
VPAD tpads 0 0.45
RPAD tpads tpad 10k

XDUT vdd 0 vddd vref clk tm rst tpad bs erita_top

* BS into a standard-cell input (sg13g2_inv_1 sizes) on VDDD
XLN bsl bs 0 0 sg13_lv_nmos w=0.74u l=0.13u
XLP bsl bs vddd vddd sg13_lv_pmos w=1.12u l=0.13u

* Initial guess for the DC point only (the cell's wanted state and the virtual grounds). The
* whole circuit's DC point often ends in ngspice's transient operating point; RST holds the
* register cleared and the integrators shorted, so the start is defined either way.
.nodeset v(xdut.xptat.vb)=1.05 v(xdut.xptat.vc)=1.95 v(xdut.xptat.c1)=1.05 v(xdut.xptat.c8)=1.05
+ v(xdut.xptat.e8)=0.45 v(xdut.xptat.ga)={vdd-0.77} v(xdut.xptat.outb)={vdd-0.75}
+ v(xdut.xptat.sa)={vdd-0.16} v(xdut.xptat.sb)={vdd-0.16} v(xdut.x1)=0.4 v(xdut.v1)=0.4
+ v(xdut.x2)=0.4 v(xdut.v2)=0.4 v(xdut.vcm)=0.4 v(xdut.vnc)=0.4

* KLU, and a 0.5 ns ceiling on the time step: with larger steps the PSP MOS model returns NaN
* on a Newton iterate at some clock edge and ngspice stops with "timestep too small" (design
* notes, whole modulator). 0.5 ns carried the whole run at typical, 25 C; 1 ns did not.
.option klu
.save v(bs) i(VDD) v(xdut.x1) v(xdut.v1) v(xdut.v2)
.tran 0.5n 138.755u

.control
run
meas tran idd_a avg i(VDD) from=10.5u to=138.5u
meas tran x1_min_v min v(xdut.x1) from=10.5u to=138.5u
meas tran x1_max_v max v(xdut.x1) from=10.5u to=138.5u
meas tran v1_min_v min v(xdut.v1) from=10.5u to=138.5u
meas tran v1_max_v max v(xdut.v1) from=10.5u to=138.5u
meas tran v2_min_v min v(xdut.v2) from=10.5u to=138.5u
meas tran v2_max_v max v(xdut.v2) from=10.5u to=138.5u
let idd_ma = -1000*idd_a
echo "idd_ma = $&idd_ma"
wrdata bs.txt v(bs)
.endc
.end
