* Erita after RST: a TM change and a clock gap, each followed by RST, whole circuit on transistors (X1, V1, V2, VCM from each fall)
.include $ROOT/spice/erita_top.spice

* Start as the modulator deck (R-5, R-16): Newton from the power-up run's state (state.inc),
* supplies up, RST high, CLK low. Times in us:
*   0.5 CLK starts; 1.5 RST falls (the power-up reset);
*   4.0 TM = 1, 1.5 uA forced into TPAD (a tester); 6.0 TM = 0 and RST rises; 7.75 RST falls,
*       on CLK's falling edge: the TM change, 16 clocks to 15.75;
*   16.0-20.0 CLK held low (a clock gap; the cell's current winds the first integrator up);
*   18.0 RST rises, in the gap; 20.0 CLK resumes under RST; 21.1 RST falls, 100 ns into P1:
*       the clock gap, 16 clocks to 29.1.
* The modulator deck releases RST on CLK's rising edge; these two falls are the other phases
* (erita_ctrl releases the integrators on the next CKD whenever RST falls). The datasheet asks for
* RST held 25 us after a gap or a TM change; under RST the integrators are shorted within a
* clock, so 1.5 and 3 us stand for it here (clocked time costs about 9 CPU-seconds a clock).
.include state.inc
VDD  vdd 0 dc {vdd}
VDDD vddd 0 dc {vddd}
* VREF 1.2 V behind 1 kohm
VREF vrefs 0 dc 1.2
RREF vrefs vref 1k
* 1.2 V CMOS inputs through 50 ohm with 5 ns edges; CLK gated low from 16 to 20 us (it is low
* at both ends of the gap, so the gate makes no edge of its own)
VCK0 ck0 0 PULSE(0 {vddd} 0.5u 5n 5n 245n 500n)
BCLK clks 0 V = v(ck0) * ((time < 16u) || (time >= 20u))
RCLK clks clk 50
VRST rsts 0 PWL(0 {vddd} 1.5u {vddd} 1.505u 0 6u 0 6.005u {vddd} 7.75u {vddd} 7.755u 0
+ 18u 0 18.005u {vddd} 21.1u {vddd} 21.105u 0)
RRST rsts rst 50
VTM tms 0 PWL(0 0 4u 0 4.005u {vddd} 6u {vddd} 6.005u 0)
RTM tms tm 50
* the test pad: a 10 kohm path to 0.45 V, and 1.5 uA forced in while TM = 1
VPAD tpads 0 dc 0.45
RPAD tpads tpad 10k
ITP 0 tpad PWL(0 0 4u 0 4.005u 1.5u 6u 1.5u 6.005u 0)

XDUT vdd 0 vddd vref clk tm rst tpad bs erita_top

* BS into a standard-cell input (sg13g2_inv_1 sizes) on VDDD
XLN bsl bs 0 0 sg13_lv_nmos w=0.74u l=0.13u
XLP bsl bs vddd vddd sg13_lv_pmos w=1.12u l=0.13u

* KLU and the modulator deck's 0.5 ns ceiling
.option klu
.save v(bs) v(xdut.x1) v(xdut.v1) v(xdut.v2) v(xdut.vcm)

.control
tran 0.5n 29.1u 0 0.5n
let npoints = length(time)
echo "time_points = $&npoints"
wrdata x1.txt v(xdut.x1) v(xdut.vcm)
wrdata v12.txt v(xdut.v1) v(xdut.v2)
.endc
.end
