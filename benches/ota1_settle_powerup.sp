* ota1_settle power-up: the circuit of benches/ota1_settle.sp from zero supplies under RST, CLK low, to its held state
.include $ROOT/spice/erita_top.spice

* As benches/powerup.sp, with the settle deck's replicas: every source starts at zero, so the run
* starts from the exact all-zero state (uic, no operating point); its last node voltages become
* the nodesets of the settle deck's operating point (model/whole.py).
VDD  vdd 0 PWL(0 0 2u {vdd})
VDDD vddd 0 PWL(0 0 2u {vddd})
* VREF 1.2 V behind 1 kohm
VREF vrefs 0 PWL(0 0 2u 1.2)
RREF vrefs vref 1k
* 1.2 V CMOS inputs through 50 ohm; CLK low, RST high, TM = 0
VCLK clks 0 0
RCLK clks clk 50
VRST rsts 0 PWL(0 0 2u {vddd})
RRST rsts rst 50
VTM tms 0 0
RTM tms tm 50
* the test pad, unused at TM = 0: a 10 kohm path to 0.45 V stands for the tester
VPAD tpads 0 PWL(0 0 2u 0.45)
RPAD tpads tpad 10k

XDUT vdd 0 vddd vref clk tm rst tpad bs erita_top
* BS into a standard-cell input (sg13g2_inv_1 sizes) on VDDD
XLN bsl bs 0 0 sg13_lv_nmos w=0.74u l=0.13u
XLP bsl bs vddd vddd sg13_lv_pmos w=1.12u l=0.13u

* the settle deck's replicas of the filter's rppd and of C_int1, at rest here
VRFA rfa 0 PWL(0 0 2u 0.4)
IRF 0 rfb PWL(0 0 2u 2u)
XRFR rfb rfa 0 rppd w=0.5u l=38.5u b=0
VCR cr 0 0
XCIR cr 0 cap_cmim w=40u l=53.3u

* No clock edge in this run, so a 5 ns step ceiling (as benches/powerup.sp)
.option klu
.save v(xdut.x1) v(xdut.vcm) v(xdut.vddl)
.tran 5n 16u 0 5n uic

.control
run
wrnodev powerup.ic
let npoints = length(time)
echo "powerup_points = $&npoints"
.endc
.end
