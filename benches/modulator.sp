* Erita modulator: whole circuit on transistors at one temperature (density, idd_ma, x1_min_v)
.include $ROOT/spice/erita_top.spice

* Start (R-5, R-16): the operating point with the supplies up, RST high and CLK low, solved by
* Newton from every node's voltage at the end of the power-up run (benches/powerup.sp), which
* the command bench writes as nodesets into state.inc beside this deck. CLK starts at 0.5 us;
* RST falls at 1.5 us, on CLK's third rising edge; then settle clocks and counted clocks
* (2N for a sinc2 of length N) at 2 MHz (model/design.py). counted is set by the command bench:
* CI's modulator run counts what supply_current needs, make sim the 256 of the specification.
.include state.inc
.param counted=256 settle=10
.csparam counted={counted} settle={settle}
* stress = 1 (set by the command bench): every circuit node kept and written to modulator.raw,
* for the device-stress figures (model/hv_stress.py)
.param stress=0
.csparam stress={stress}
VDD  vdd 0 dc {vdd}
VDDD vddd 0 dc {vddd}
* VREF 1.2 V behind 1 kohm
VREF vrefs 0 dc 1.2
RREF vrefs vref 1k
* 1.2 V CMOS inputs through 50 ohm with 5 ns edges; TM = 0
VCLK clks 0 PULSE(0 {vddd} 0.5u 5n 5n 245n 500n)
RCLK clks clk 50
VRST rsts 0 PWL(0 {vddd} 1.5u {vddd} 1.505u 0)
RRST rsts rst 50
VTM tms 0 0
RTM tms tm 50
* the test pad, unused at TM = 0: a 10 kohm path to 0.45 V stands for the tester
VPAD tpads 0 dc 0.45
RPAD tpads tpad 10k

XDUT vdd 0 vddd vref clk tm rst tpad bs erita_top

* BS into a standard-cell input (sg13g2_inv_1 sizes) on VDDD
XLN bsl bs 0 0 sg13_lv_nmos w=0.74u l=0.13u
XLP bsl bs vddd vddd sg13_lv_pmos w=1.12u l=0.13u

* KLU; a 0.5 ns ceiling on the time step: with 1 ns, runs at -40 C stopped with "timestep too
* small" at logic edges (design notes, whole modulator)
.option klu
.if (stress == 1)
.save nointernals
.else
.save v(bs) i(VDD) v(xdut.x1) v(xdut.v1) v(xdut.v2) v(xdut.vcm)
.endif

.control
* counted clocks from the first rising CLK edge after RST plus settle clocks (model/bitstream.py)
let t0 = (4 + settle)*500n
let t1 = t0 + counted*500n
let tstop = t1 + 260n
tran 0.5n $&tstop 0 0.5n
meas tran idd_a avg i(VDD) from=$&t0 to=$&t1
meas tran x1_min_v min v(xdut.x1) from=$&t0 to=$&t1
meas tran x1_max_v max v(xdut.x1) from=$&t0 to=$&t1
meas tran v1_min_v min v(xdut.v1) from=$&t0 to=$&t1
meas tran v1_max_v max v(xdut.v1) from=$&t0 to=$&t1
meas tran v2_min_v min v(xdut.v2) from=$&t0 to=$&t1
meas tran v2_max_v max v(xdut.v2) from=$&t0 to=$&t1
let idd_ma = -1000*idd_a
echo "idd_ma = $&idd_ma"
let npoints = length(time)
echo "time_points = $&npoints"
wrdata bs.txt v(bs)
wrdata x1.txt v(xdut.x1) v(xdut.vcm)
wrdata v12.txt v(xdut.v1) v(xdut.v2)
if stress > 0
  set filetype=binary
  write modulator.raw
end
.endc
.end
