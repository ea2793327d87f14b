* Erita power-up: the whole circuit from zero supplies under RST, CLK low, to its held state (nodesets for the clocked decks)
.include $ROOT/spice/erita_top.spice

* VDD, VDDD and VREF ramp from 0 V in 2 us with RST high and CLK low (R-5): every source starts
* at zero, so the run starts from the exact all-zero state (uic, no operating point). The cell
* and the bias start as in ptat_startup (within 1 % by 13 us at slow, -40 C); the run ends at
* 16 us, where the clocked decks' operating point starts from its last node voltages.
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

* No clock edge in this run, so a 5 ns step ceiling: about 3,500 points where the clocked ceiling
* (0.5 ns) would take 32,000. With the centroid array a 1 us ramp stopped on "timestep too
* small" on a Q8 unit 0.3-0.4 us into it at fast, -40 C, at a 20 ns and once at a 5 ns ceiling;
* a 2 us ramp finished at both (design notes). The start-up rows keep their 1 us ramp.
.option klu
* every circuit node kept: powerup.raw holds the ramp for the device-stress figures
.save nointernals
.tran 5n 16u 0 5n uic

.control
run
wrnodev powerup.ic
set filetype=binary
write powerup.raw
let npoints = length(time)
echo "powerup_points = $&npoints"
.endc
.end
