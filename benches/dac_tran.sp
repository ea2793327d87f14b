* dac_tran: erita_dac function bench: charge per cycle delivered out of X
* Branch 1: C_ref (cw=20u cl=32u, 0.96 pF), ph=1, slow=1, IN = VREF (1.2 V behind 1 kohm).
* Branch 2: C_s2 (cw=20u cl=16.7u, 0.50 pF), ph=2 (phase ports swapped), slow=0, IN = V1 at 2.0 V behind 1 kohm
* (near the top of what the transmission gate must pass at slow).
* X of each branch: a 0.4 V source behind 100 ohm standing for the integrator's virtual
* ground.
* VDDL from a source at the rail erita_io makes at the corner (1.25*vdd - 1.6).
* Phases: VDDL-level sources through 50 ohm with 5 ns edges, 500 ns period: P1 230 ns at
* 50 %, P1E rising 1 ns after P1 and falling 6 ns before it, 20 ns gaps, P2/P2E alike.
* EN changes mid-P1 (90 ns into P1), as the bit register does, through the register's
* output driver (two HV inverters); pattern 1 1 1 0 1 1 0 0 1 0 1 1.
* Charge of cycle k = integral of the X source current from 150 ns into its P1 (after the
* EN change and the P1 settling) to 150 ns into the next P1: one whole P2 in between.
* Prints: vddl_v, cref_pf / cs2_pf (nominal C of the kit's typical cmim: 1.5 fF/um2 plus
* 0.04 fF/um of perimeter), q_en_pc (mean over EN=1 cycles 1-11), q_en_dev_pc (largest
* deviation of one EN=1 cycle from that mean: residue of an EN change), q_dis_pc (largest
* |charge| of an EN=0 cycle), q_err_pct = 100*(q_en - C*(VREF+VX))/(C*(VREF+VX)); the
* same for branch 2 with q2_*, against C*(V1-VX); tp_fall_ns (DAC1's IN side from 90 % to
* 10 % of VREF in P2, the rate limit), bx_rise_ns (its X-switch gate 10 % to 90 %),
* settle_ppm (DAC1, cycle 4: IN side at the end of P1 after EN rose mid-P1, against IN;
* voltage across the cap at the end of P2 against VX; both over VREF + VX), i_avg_ua.
.param vddl={1.25*vdd-1.6}
VDDL vddl 0 {vddl}
VP1  p1s  0 PULSE(0 {vddl} 100n 5n 5n 225n 500n)
VP1B p1bs 0 PULSE({vddl} 0 100n 5n 5n 225n 500n)
VP1E p1es 0 PULSE(0 {vddl} 101n 5n 5n 218n 500n)
VP2  p2s  0 PULSE(0 {vddl} 350n 5n 5n 225n 500n)
VP2B p2bs 0 PULSE({vddl} 0 350n 5n 5n 225n 500n)
VP2E p2es 0 PULSE(0 {vddl} 351n 5n 5n 218n 500n)
RP1  p1s  p1  50
RP1B p1bs p1b 50
RP1E p1es p1e 50
RP2  p2s  p2  50
RP2B p2bs p2b 50
RP2E p2es p2e 50
VEN  ens  0 PWL(
+ 0n {vddl} 690n {vddl} 695n {vddl} 1190n {vddl} 1195n {vddl} 1690n {vddl} 1695n 0 2190n 0
+ 2195n {vddl} 2690n {vddl} 2695n {vddl} 3190n {vddl} 3195n 0 3690n 0 3695n 0 4190n 0
+ 4195n {vddl} 4690n {vddl} 4695n 0 5190n 0 5195n {vddl} 5690n {vddl} 5695n {vddl}
+ )
REN  ens  en0 50
* EN comes from the bit register's output driver (two HV inverters, as in erita_ctrl)
XEP1 enm en0 vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1
XEN1 enm en0 0    0    sg13_hv_nmos w=0.5u l=0.6u ng=1
XEP2 en  enm vddl vddl sg13_hv_pmos w=2u l=0.5u ng=1
XEN2 en  enm 0    0    sg13_hv_nmos w=1u l=0.6u ng=1
VREF vref 0 1.2
RREF vref in1 1k
VV1  v1   0 2.0
RV1  v1   in2 1k
* X: 0.4 V sources behind 100 ohm (the virtual ground's low but finite impedance; the
* charge is the source's, the resistor only keeps the switch node from being ideal)
VX1  x1s  0 0.4
RX1  x1s  x1 100
VX2  x2s  0 0.4
RX2  x2s  x2 100
XD1 vddl 0 in1 x1 p1 p1b p2 p2b p1e p2e en erita_dac cw=20u cl=32u ph=1 slow=1
XD2 vddl 0 in2 x2 p2 p2b p1 p1b p1e p2e en erita_dac cw=20u cl=16.7u ph=2 slow=0
.save v(vddl) v(xd1.tp) v(xd1.bp) v(xd1.bx) v(in1) i(VX1) i(VX2) i(VDDL)
.control
tran 0.5n 6.3u
meas tran vddl_v avg v(vddl) from=0 to=1u
compose env values 1 1 1 0 1 1 0 0 1 0 1 1
let q1 = vector(12)
let q2 = vector(12)
let k = 1
while k < 12
  let ta = 250n + k*500n
  let tb = ta + 500n
  meas tran qa integ i(VX1) from=$&ta to=$&tb
  meas tran qb integ i(VX2) from=$&ta to=$&tb
  let q1[k] = -qa
  let q2[k] = qb
  let k = k + 1
end
* means and spreads over cycles 1-11
let n1 = 0
let s1 = 0
let s2 = 0
let dis1 = 0
let dis2 = 0
let k = 1
while k < 12
  if env[k] eq 1
    let n1 = n1 + 1
    let s1 = s1 + q1[k]
    let s2 = s2 + q2[k]
  else
    if abs(q1[k]) gt dis1
      let dis1 = abs(q1[k])
    end
    if abs(q2[k]) gt dis2
      let dis2 = abs(q2[k])
    end
  end
  let k = k + 1
end
let m1 = s1/n1
let m2 = s2/n1
let dev1 = 0
let dev2 = 0
let k = 1
while k < 12
  if env[k] eq 1
    if abs(q1[k]-m1) gt dev1
      let dev1 = abs(q1[k]-m1)
    end
    if abs(q2[k]-m2) gt dev2
      let dev2 = abs(q2[k]-m2)
    end
  end
  let k = k + 1
end
let cref = 1.5e-15*20*32 + 0.04e-15*2*(20+32)
let cs2 = 1.5e-15*20*16.7 + 0.04e-15*2*(20+16.7)
let cref_pf = 1e12*cref
let cs2_pf = 1e12*cs2
let q_en_pc = m1*1e12
let q_en_dev_pc = dev1*1e12
let q_dis_pc = dis1*1e12
let q_err_pct = 100*(m1 - cref*1.6)/(cref*1.6)
let q2_en_pc = m2*1e12
let q2_en_dev_pc = dev2*1e12
let q2_dis_pc = dis2*1e12
let q2_err_pct = 100*(m2 - cs2*1.6)/(cs2*1.6)
* DAC1 edges in P2 of cycle 4 (EN = 1), and settling
meas tran t90 when v(xd1.tp)=1.08 fall=1 td=2.3u
meas tran t10 when v(xd1.tp)=0.12 fall=1 td=2.3u
let vb10 = 0.1*vddl_v
let vb90 = 0.9*vddl_v
meas tran b10 when v(xd1.bx)=$&vb10 rise=1 td=2.3u
meas tran b90 when v(xd1.bx)=$&vb90 rise=1 td=2.3u
meas tran tpe1 find v(xd1.tp) at=2.324u
meas tran ine1 find v(in1) at=2.324u
meas tran tpe2 find v(xd1.tp) at=2.574u
meas tran bpe2 find v(xd1.bp) at=2.574u
let tp_fall_ns = (t10 - t90)*1e9
let bx_rise_ns = (b90 - b10)*1e9
* settling as a share of the charge swing VREF + VX = 1.6 V: the IN side against IN at
* the end of P1, the voltage across the cap against VX at the end of P2
let settle_ppm = abs(tpe1 - ine1)/1.6*1e6
if abs(bpe2 - tpe2 - 0.4)/1.6*1e6 gt settle_ppm
  let settle_ppm = abs(bpe2 - tpe2 - 0.4)/1.6*1e6
end
meas tran iv avg i(VDDL) from=600n to=6.1u
let i_avg_ua = -iv*1e6
echo "cref_pf = $&cref_pf"
echo "cs2_pf = $&cs2_pf"
echo "q_en_pc = $&q_en_pc"
echo "q_en_dev_pc = $&q_en_dev_pc"
echo "q_dis_pc = $&q_dis_pc"
echo "q_err_pct = $&q_err_pct"
echo "q2_en_pc = $&q2_en_pc"
echo "q2_en_dev_pc = $&q2_en_dev_pc"
echo "q2_dis_pc = $&q2_dis_pc"
echo "q2_err_pct = $&q2_err_pct"
echo "tp_fall_ns = $&tp_fall_ns"
echo "bx_rise_ns = $&bx_rise_ns"
echo "settle_ppm = $&settle_ppm"
echo "i_avg_ua = $&i_avg_ua"
.endc
.end
