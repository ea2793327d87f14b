* cmp_tran: erita_cmp function bench (StrongARM + SR latch on VDDL)
* VDDL from a source at {vdd}-0.9 V (2.1 / 2.4 / 2.7 V at slow / typical / fast, at or
* below the rail erita_io makes there). CK: a VDDL-level pulse through 50 ohm with 5 ns
* edges, buffered by an HV inverter (the strobe driver of erita_ctrl). INP (V2) and INN
* (VREF) each behind 1 kohm (kick_mv: peak disturbance of INP at the strobe edges). Strobes 0-11 alternate the decision (Q toggles every strobe)
* with +-5 mV, +-0.5 V and the range ends 0.5 V / 2.4 V, a small step after each large one;
* strobes 12-36 step INP from 1.188 V to 1.212 V by 1 mV to find the trip point (offset).
* Prints: vddl_v, t_decide_ns (worst CK-to-Q over strobes 0-11), errors (wrong decisions
* over all 37 strobes), offset_mv (trip point - VREF), kick_mv (peak kickback on INP), kick_fc (charge the
* strobe's evaluate edge moves through INP's 1 kohm),
* i_avg_ua (VDDL current over strobes 0-11).
.param vddl={vdd-0.9}
VDDL vddl 0 {vddl}
* strobe source: low = evaluate (the HV inverter inverts); first strobe at 100 ns
VCKS cks 0 PULSE({vddl} 0 100n 5n 5n 230n 500n)
RCK  cks cki 50
XBP  ck cki vddl vddl sg13_hv_pmos w=2u l=0.5u ng=1
XBN  ck cki 0    0    sg13_hv_nmos w=1u l=0.6u ng=1
* V2: steps in the middle of precharge (50 ns before each strobe)
VINP inps 0 PWL(
+ 0n 0.7000 450n 0.7000 452n 1.2050 950n 1.2050 952n 1.1950 1450n 1.1950 1452n 1.7000
+ 1950n 1.7000 1952n 1.1950 2450n 1.1950 2452n 2.4000 2950n 2.4000 2952n 1.1950
+ 3450n 1.1950 3452n 1.2050 3950n 1.2050 3952n 0.5000 4450n 0.5000 4452n 1.2050
+ 4950n 1.2050 4952n 0.7000 5450n 0.7000 5452n 1.2050 5950n 1.2050 5952n 1.1880
+ 6450n 1.1880 6452n 1.1890 6950n 1.1890 6952n 1.1900 7450n 1.1900 7452n 1.1910
+ 7950n 1.1910 7952n 1.1920 8450n 1.1920 8452n 1.1930 8950n 1.1930 8952n 1.1940
+ 9450n 1.1940 9452n 1.1950 9950n 1.1950 9952n 1.1960 10450n 1.1960 10452n 1.1970
+ 10950n 1.1970 10952n 1.1980 11450n 1.1980 11452n 1.1990 11950n 1.1990 11952n 1.2000
+ 12450n 1.2000 12452n 1.2010 12950n 1.2010 12952n 1.2020 13450n 1.2020 13452n 1.2030
+ 13950n 1.2030 13952n 1.2040 14450n 1.2040 14452n 1.2050 14950n 1.2050 14952n 1.2060
+ 15450n 1.2060 15452n 1.2070 15950n 1.2070 15952n 1.2080 16450n 1.2080 16452n 1.2090
+ 16950n 1.2090 16952n 1.2100 17450n 1.2100 17452n 1.2110 17950n 1.2110 17952n 1.2120
+ )
RINP inps inp 1k
VREF vref 0 1.2
RINN vref inn 1k
XDUT vddl 0 inp inn ck q qb erita_cmp
* next stage: the bit register input of erita_ctrl (one HV inverter each side)
XLQP  lq  q  vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1
XLQN  lq  q  0    0    sg13_hv_nmos w=0.5u l=0.6u ng=1
XLBP  lqb qb vddl vddl sg13_hv_pmos w=1u l=0.5u ng=1
XLBN  lqb qb 0    0    sg13_hv_nmos w=0.5u l=0.6u ng=1
.ic v(q)={vddl} v(qb)=0
.save v(vddl) v(ck) v(q) v(qb) v(inp) v(inps) v(inn) i(VDDL)
.control
tran 0.5n 18.5u
meas tran vddl_v avg v(vddl) from=0 to=1u
let vh = 0.5*vddl_v
echo "vddl_v = $&vddl_v"
compose expv values 0 1 0 1 0 1 0 1 0 1 0 1
let errs = 0
let tdmax = 0
let prevok = 1
let k = 0
while k < 12
  let tk0 = 80n + k*500n
  let tq = 300n + k*500n
  meas tran qv find v(q) at=$&tq
  let ql = qv gt vh
  let ok = 1
  if ql ne expv[k]
    let errs = errs + 1
    let ok = 0
  end
  if ok*prevok eq 1
    meas tran tc when v(ck)=$&vh rise=1 td=$&tk0
    meas tran tqq when v(q)=$&vh cross=1 td=$&tk0
    let d = tqq - tc
    if d gt tdmax
      let tdmax = d
    end
  end
  let prevok = ok
  let k = k + 1
end
* offset search: Q must be 0 below the trip point and 1 above it
let trip = 0
let found = 0
while k < 37
  let tq = 300n + k*500n
  meas tran qv find v(q) at=$&tq
  let ql = qv gt vh
  if found eq 0
    if ql eq 1
      let trip = 1.188 + 0.001*(k-12) - 0.0005
      let found = 1
    end
  else
    if ql eq 0
      let errs = errs + 1
    end
  end
  let k = k + 1
end
if found eq 0
  let errs = errs + 1
end
meas tran iv avg i(VDDL) from=100n to=6100n
let t_decide_ns = tdmax*1e9
let errors = errs
let offset_mv = (trip - 1.2)*1000
* kickback onto INP (V2) through 1 kohm: peak over the windows around strobes 1-11
let kick = 0
let qkick = 0
let kd = v(inp) - v(inps)
let k = 1
while k < 12
  let ta = 90n + k*500n
  let tb = 140n + k*500n
  meas tran kmx max kd from=$&ta to=$&tb
  meas tran kmn min kd from=$&ta to=$&tb
  let tb = 150n + k*500n
  meas tran qe integ kd from=$&ta to=$&tb
  if abs(qe) gt qkick
    let qkick = abs(qe)
  end
  let ta = 330n + k*500n
  let tb = 380n + k*500n
  meas tran kpx max kd from=$&ta to=$&tb
  meas tran kpn min kd from=$&ta to=$&tb
  let kk = abs(kmx)
  if abs(kmn) gt kk
    let kk = abs(kmn)
  end
  if abs(kpx) gt kk
    let kk = abs(kpx)
  end
  if abs(kpn) gt kk
    let kk = abs(kpn)
  end
  if kk gt kick
    let kick = kk
  end
  let k = k + 1
end
let kick_mv = 1000*kick
let kick_fc = qkick/1k*1e15
let i_avg_ua = -iv*1e6
echo "t_decide_ns = $&t_decide_ns"
echo "errors = $&errors"
echo "offset_mv = $&offset_mv"
echo "kick_mv = $&kick_mv"
echo "kick_fc = $&kick_fc"
echo "i_avg_ua = $&i_avg_ua"
.endc
.end
