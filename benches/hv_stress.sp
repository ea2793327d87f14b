* Erita device stress: every node over the supply ramp and 10 clocks after RST, for model.hv_stress (DR-6)
.include $ROOT/spice/erita_top.spice

* The modulator deck's start (R-5): VDD, VDDD and VREF ramp from 0 V in 1 us under RST, CLK
* starts at 16 us, RST falls at 18 us; the run ends 10 clocks after the first rising edge after
* RST (18.5 us). The stress is taken over the whole run, ramp included.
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
* the test pad at a tester's level: 0.45 V behind 10 kohm
VPAD tpads 0 PWL(0 0 1u 0.45)
RPAD tpads tpad 10k

XDUT vdd 0 vddd vref clk tm rst tpad bs erita_top

* BS into a standard-cell input (sg13g2_inv_1 sizes) on VDDD
XLN bsl bs 0 0 sg13_lv_nmos w=0.74u l=0.13u
XLP bsl bs vddd vddd sg13_lv_pmos w=1.12u l=0.13u

* KLU and a 0.5 ns step ceiling, as the modulator deck. Every circuit node is kept, the devices'
* internal nodes are not: 275 vectors, 34,400 points and 76 MB at fast, 125 C.
.option klu
.save nointernals
.tran 0.5n 23.5u 0 0.5n

.control
run
set filetype=binary
write hv_stress.raw
.endc
.end
