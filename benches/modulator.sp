* Erita modulator: whole circuit on transistors at one temperature (density, idd_ma, x1_min_v)
.include $ROOT/spice/erita_top.spice

* Start (R-5): VDD, VDDD and VREF ramp from 0 V in 1 us with RST high and CLK low, so the run
* needs no DC point (the all-zero state at t = 0 is trivial); the cell and the bias start as in
* ptat_startup (within 1 % by 13 us at slow, -40 C). CLK starts at 16 us, RST falls at 18 us,
* then 32 settling clocks and 256 counted clocks (2N, N = 128) at 2 MHz (model/design.py).
VDD  vdd 0 PWL(0 0 1u {vdd})
VDDD vddd 0 PWL(0 0 1u {vddd})
* VREF 1.2 V behind 1 kohm
VREF vrefs 0 PWL(0 0 1u 1.2)
RREF vrefs vref 1k
* 1.2 V CMOS inputs through 50 ohm with 5 ns edges; TM = 0
VCLK clks 0 PULSE(0 {vddd} 16u 5n 5n 245n 500n)
RCLK clks clk 50
VRST rsts 0 PWL(0 0 1u {vddd} 18u {vddd} 18.005u 0)
RRST rsts rst 50
VTM tms 0 0
RTM tms tm 50
* the test pad, unused at TM = 0: a 10 kohm path to 0.45 V stands for the tester
VPAD tpads 0 PWL(0 0 1u 0.45)
RPAD tpads tpad 10k

XDUT vdd 0 vddd vref clk tm rst tpad bs erita_top

* BS into a standard-cell input (sg13g2_inv_1 sizes) on VDDD
XLN bsl bs 0 0 sg13_lv_nmos w=0.74u l=0.13u
XLP bsl bs vddd vddd sg13_lv_pmos w=1.12u l=0.13u

* KLU; a 0.5 ns ceiling on the time step: with 1 ns, runs at -40 C stopped with "timestep too
* small" at logic edges (design notes, whole modulator)
.option klu
.save v(bs) i(VDD) v(xdut.x1) v(xdut.v1) v(xdut.v2)
.tran 0.5n 162.755u 0 0.5n

.control
run
* counted clocks: 34.5 us to 162.5 us (model/bitstream.py)
meas tran idd_a avg i(VDD) from=34.5u to=162.5u
meas tran x1_min_v min v(xdut.x1) from=34.5u to=162.5u
meas tran x1_max_v max v(xdut.x1) from=34.5u to=162.5u
meas tran v1_min_v min v(xdut.v1) from=34.5u to=162.5u
meas tran v1_max_v max v(xdut.v1) from=34.5u to=162.5u
meas tran v2_min_v min v(xdut.v2) from=34.5u to=162.5u
meas tran v2_max_v max v(xdut.v2) from=34.5u to=162.5u
let idd_ma = -1000*idd_a
echo "idd_ma = $&idd_ma"
let npoints = length(time)
echo "time_points = $&npoints"
wrdata bs.txt v(bs)
.endc
.end
