* ctrl_tran: erita_ctrl function bench (phases, early phases, strobe, bit register)
* VDDL from a source at the rail erita_io makes at the corner (1.25*vdd - 1.6: 2.15 / 2.53
* / 2.90 V at slow / typical / fast; the highest VDDL gives the fastest gates and so the
* smallest gaps at fast). CK: a VDDL-level 2 MHz pulse through 50 ohm, 5 ns edges.
* Q: a VDDL-level pattern changing 20 ns after each CK rise (as the comparator's latch
* does after its strobe). RSTX high until 1.45 us (cycles 0-2 must give D = 0).
* Loads: 100 fF of switch gates (cmim) on each of P1, P1B, P2, P2B, P1E, P2E; the
* comparator's strobe input (20 fF) on CKC; 50 fF (DAC enables, BS shifter) on D and DB.
* Prints: vddl_v, gap_min_ns (smaller of the P1->P2 and P2->P1 non-overlap gaps, 50 %
* crossings, over cycles 1-10), early_ns (smallest lead of P1E/P2E falling over P1/P2
* falling), erise_ns (smallest lag of P1E/P2E rising after P1/P2 rising, >= 0), p1_ns
* (shortest P1 high time at 50 %), errors (D differs from the captured Q at the end of P1
* or in the following P2, cycles 0-11), td_p1_ns / td_ck_ns (D's change after P1 / CK
* rising, cycle 3), i_avg_ua (VDDL current over cycles 2-11).
.param vddl={1.25*vdd-1.6}
VDDL vddl 0 {vddl}
VCK cks 0 PULSE(0 {vddl} 100n 5n 5n 245n 500n)
RCK cks ck 50
VQ qs 0 PWL(
+ 0n {0} 120n {0} 122n {vddl} 620n {vddl} 622n {vddl} 1120n {vddl} 1122n {0} 1620n {0}
+ 1622n {vddl} 2120n {vddl} 2122n {0} 2620n {0} 2622n {0} 3120n {0} 3122n {vddl}
+ 3620n {vddl} 3622n {vddl} 4120n {vddl} 4122n {vddl} 4620n {vddl} 4622n {0} 5120n {0}
+ 5122n {vddl} 5620n {vddl} 5622n {0}
+ )
RQ qs q 50
VRST rsts 0 PWL(0 {vddl} 1450n {vddl} 1455n 0)
RRST rsts rstx 50
XDUT vddl 0 ck rstx p1 p1b p2 p2b p1e p2e ckc q d db erita_ctrl
XL1 p1  0 cap_cmim w=8.2u l=8.2u
XL2 p1b 0 cap_cmim w=8.2u l=8.2u
XL3 p2  0 cap_cmim w=8.2u l=8.2u
XL4 p2b 0 cap_cmim w=8.2u l=8.2u
XL5 p1e 0 cap_cmim w=8.2u l=8.2u
XL6 p2e 0 cap_cmim w=8.2u l=8.2u
XL7 ckc 0 cap_cmim w=3.6u l=3.6u
XL8 d   0 cap_cmim w=5.8u l=5.8u
XL9 db  0 cap_cmim w=5.8u l=5.8u
.save v(vddl) v(ck) v(p1) v(p2) v(p1e) v(p2e) v(d) v(q) i(VDDL)
.control
tran 0.5n 6.1u
meas tran vddl_v avg v(vddl) from=0 to=1u
let vh = 0.5*vddl_v
compose qv values 1 1 0 1 0 0 1 1 1 0 1 0
let gapmin = 1
let early = 1
let erise = 1
let p1min = 1
let k = 1
while k < 11
  let ts = 50n + k*500n
  meas tran tf2 when v(p2)=$&vh fall=1 td=$&ts
  meas tran tr1 when v(p1)=$&vh rise=1 td=$&ts
  meas tran tr1e when v(p1e)=$&vh rise=1 td=$&ts
  meas tran tf1 when v(p1)=$&vh fall=1 td=$&ts
  meas tran tf1e when v(p1e)=$&vh fall=1 td=$&ts
  meas tran tr2 when v(p2)=$&vh rise=1 td=$&tf1
  meas tran tr2e when v(p2e)=$&vh rise=1 td=$&tf1
  let ts2 = ts + 400n
  meas tran tf2b when v(p2)=$&vh fall=1 td=$&ts2
  meas tran tf2e when v(p2e)=$&vh fall=1 td=$&ts2
  let ga = tr1 - tf2
  let gb = tr2 - tf1
  if ga lt gapmin
    let gapmin = ga
  end
  if gb lt gapmin
    let gapmin = gb
  end
  let ea = tf1 - tf1e
  let eb = tf2b - tf2e
  if ea lt early
    let early = ea
  end
  if eb lt early
    let early = eb
  end
  let ra = tr1e - tr1
  let rb = tr2e - tr2
  if ra lt erise
    let erise = ra
  end
  if rb lt erise
    let erise = rb
  end
  if tf1 - tr1 lt p1min
    let p1min = tf1 - tr1
  end
  let k = k + 1
end
* register: D at the end of P1 (340 ns after the CK rise) and in P2 (480 ns after it)
let errs = 0
let k = 0
while k < 12
  let expd = 0
  if k gt 2
    let expd = qv[k]
  end
  let ta = 440n + k*500n
  let tb = 580n + k*500n
  meas tran da find v(d) at=$&ta
  meas tran db find v(d) at=$&tb
  if (da gt vh) ne expd
    let errs = errs + 1
  end
  if (db gt vh) ne expd
    let errs = errs + 1
  end
  let k = k + 1
end
* cycle 3: reset released, Q = 1: D rises
meas tran tp1 when v(p1)=$&vh rise=1 td=1.6u
meas tran tck when v(ck)=$&vh rise=1 td=1.55u
meas tran tdd when v(d)=$&vh rise=1 td=1.55u
meas tran iv avg i(VDDL) from=1.05u to=6.05u
let gap_min_ns = gapmin*1e9
let early_ns = early*1e9
let erise_ns = erise*1e9
let p1_ns = p1min*1e9
let errors = errs
let td_p1_ns = (tdd - tp1)*1e9
let td_ck_ns = (tdd - tck)*1e9
let i_avg_ua = -iv*1e6
echo "gap_min_ns = $&gap_min_ns"
echo "early_ns = $&early_ns"
echo "erise_ns = $&erise_ns"
echo "p1_ns = $&p1_ns"
echo "errors = $&errors"
echo "td_p1_ns = $&td_p1_ns"
echo "td_ck_ns = $&td_ck_ns"
echo "i_avg_ua = $&i_avg_ua"
.endc
.end
