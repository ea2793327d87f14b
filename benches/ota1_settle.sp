* ota1_settle: OTA1's settling of V1 in phase 2 of the whole modulator, after DAC1 fires (D = 1) and after a D = 0 clock (DR-10)
.include $ROOT/spice/erita_top.spice

* The circuit is erita_top: real DAC1 and C_s2 (into OTA2's virtual ground), DAC2, DACB, switched
* by erita_ctrl on erita_io's VDDL, the cell behind its filter on X1, the comparator. D comes from
* the loop (a forced pattern keeps V1 in range at one corner only). Run by model/ota1_settle.py:
* the operating point with the supplies up, RST high and CLK low, solved by Newton from the end of
* the power-up run (benches/ota1_settle_powerup.sp, the same circuit) written into state.inc; CLK
* from 0.5 us, RST falls at 1.5 us (model/design.py). The run goes clock by clock (at most nclk)
* and stops at the loop's first turn after the settling clocks, a D = 0 after a '1'; it writes
* those two clocks' waveforms (settle.txt) and the replicas' figures, which model/ota1_settle.py measures.
.include state.inc
.csparam tck0=0.5u tclk=500n trst=1.5u nclk=40 settle=10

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

* replicas of the cell filter's rppd (2 uA at X1's level) and of C_int1 (ramped 0 -> 1.6 V from
* 0.1 to 0.4 us), measured at this corner: the filter's current into X1 is v(XF, X1)/R_F
VRFA rfa 0 dc 0.4
IRF 0 rfb dc 2u
XRFR rfb rfa 0 rppd w=0.5u l=38.5u b=0
VCR cr 0 PWL(0 0 0.1u 0 0.4u 1.6)
XCIR cr 0 cap_cmim w=40u l=53.3u

* KLU and a 0.5 ns step ceiling, as the modulator deck: with 1 ns the run stopped with "timestep
* too small" at fast, 125 C, 1.1 us after RST
.option klu
.save v(xdut.v1) v(xdut.x1) v(xdut.xf) v(xdut.x2) v(xdut.vcm) v(vref) v(xdut.d) v(xdut.p2e)
+ v(xdut.vddl) v(rfa) v(rfb) i(vcr)
.tran 0.5n 21.5u 0 0.5n

.control
* ---- run clock by clock until the loop's first turn (a D = 0 after a D = 1) ----------------
let kc = floor((trst - tck0)/tclk) + 1
let dprev = 0
let kturn = -1
* the turn counts from the settling clocks on (model/design.py): the reset presets' tail is not
* the loop's steady pattern
let kmin = kc + settle
let ts = tck0 + (kc + 1)*tclk + 100n
stop when time > $&ts
run
while kc lt nclk
  let nt = length(time)
  let iv = vector(nt)
  let tq = tck0 + kc*tclk + 370n
  let iq = vecmax((time le tq)*iv)
  let vdq = v(xdut.d)
  let vlq = v(xdut.vddl)
  let dk = vdq[iq] gt vlq[iq]/2
  echo "clock $&kc: D $&dk"
  if (dk eq 0) & (dprev eq 1) & (kc ge kmin)
    let kturn = kc
    break
  end
  let dprev = dk
  let kc = kc + 1
  delete all
  let ts = tck0 + (kc + 1)*tclk + 100n
  stop when time > $&ts
  resume
end
if kturn lt 0
  echo "error: ota1_settle: the loop did not turn (no D = 0 after a D = 1) within $&nclk clocks"
else
  let nt = length(time)
  let iv = vector(nt)
  * replicas: R_F at 2 uA; C_int1 from the charge its source gave from 0.05 to 0.45 us
  let rf_ohm = (v(rfb)[nt-1] - v(rfa)[nt-1])/2u
  let qcr = integ(-i(vcr))
  let ia = vecmax((time le 0.05u)*iv)
  let ib = vecmax((time le 0.45u)*iv)
  let cint1_pf = 1e12*(qcr[ib] - qcr[ia])/1.6
  let turn_clock = kturn
  let time_points = nt
  print turn_clock rf_ohm cint1_pf time_points
  * the two measured clocks (kturn - 1 and kturn), from 200 ns before the first to the end
  let i0 = vecmin(iv + nt*(time lt tck0 + (kturn - 1)*tclk - 200n))
  let i1 = nt - 1
  set pr = $curplot
  setplot new
  let t = {$pr}.time[{$pr}.i0,{$pr}.i1]
  let v1 = {$pr}.v(xdut.v1)[{$pr}.i0,{$pr}.i1]
  let x1 = {$pr}.v(xdut.x1)[{$pr}.i0,{$pr}.i1]
  let xf = {$pr}.v(xdut.xf)[{$pr}.i0,{$pr}.i1]
  let x2 = {$pr}.v(xdut.x2)[{$pr}.i0,{$pr}.i1]
  let vcm = {$pr}.v(xdut.vcm)[{$pr}.i0,{$pr}.i1]
  let vref = {$pr}.v(vref)[{$pr}.i0,{$pr}.i1]
  let p2e = {$pr}.v(xdut.p2e)[{$pr}.i0,{$pr}.i1]
  let vddl = {$pr}.v(xdut.vddl)[{$pr}.i0,{$pr}.i1]
  setscale t
  set wr_singlescale
  set wr_vecnames
  wrdata settle.txt v1 x1 xf x2 vcm vref p2e vddl
end
.endc
.end
