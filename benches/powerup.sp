* Erita power-up: the whole circuit from zero supplies under RST, CLK low, to its held state (nodesets for the clocked decks)
.include $ROOT/spice/erita_top.spice

* VDD, VDDD and VREF ramp from 0 V in 1 us with RST high and CLK low (R-5): every source starts
* at zero, so the run starts from the exact all-zero state (uic, no operating point). The cell
* and the bias start as in ptat_startup (within 1 % by 13 us at slow, -40 C); the run ends at
* 16 us, where the clocked decks' operating point starts from its last node voltages.
VDD  vdd 0 PWL(0 0 1u {vdd})
VDDD vddd 0 PWL(0 0 1u {vddd})
* VREF 1.2 V behind 1 kohm
VREF vrefs 0 PWL(0 0 1u 1.2)
RREF vrefs vref 1k
* 1.2 V CMOS inputs through 50 ohm; CLK low, RST high, TM = 0
VCLK clks 0 0
RCLK clks clk 50
VRST rsts 0 PWL(0 0 1u {vddd})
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

* No clock edge in this run, so a 5 ns step ceiling: about 3,500 points where the clocked ceiling
* (0.5 ns) would take 32,000. A 20 ns ceiling stopped on "timestep too small" at fast, -40 C, on
* a Q8 unit of the centroid array 0.34 us into the ramp (design notes).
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
