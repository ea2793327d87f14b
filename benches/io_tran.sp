* io_tran: erita_io function bench (VDDL rail, up-shifters, BS down-shifter)
* VDD at {vdd} and VDDD at {vddd}, each behind 1 ohm. CLK (2 MHz from 2 us), TM, RST at
* VDDD levels through 50 ohm with 5 ns edges. D: a VDDL-level pattern (a source at the
* nominal rail value through 50 ohm, then two HV inverters on the DUT's VDDL: the bit
* register's driver). Loads: CK drives a chain of four HV phase-driver-sized inverters
* with 100 fF each (the phase generator's switching), plus a 50 uA sink on VDDL from 2 us;
* 0-2 us is idle (clock stopped, no sink: the highest VDDL). BS drives an LV inverter with
* sg13g2_inv_1 sizes on VDDD. TM: 0, 1 from 4.1 us, 0 from 7.1 us. RST: 1 until 3.05 us
* and again 8.05-8.55 us.
* Prints: vddl_min_v (lowest VDDL, 1-10 us, ripple included), vddl_max_v (highest, 1-10
* us: the idle part), vddl_idle_v, vddl_load_v (means over 1-2 us and 6-8 us), ck_delay_ns
* (CLK rising at VDDD/2 to CK rising at VDDL/2, worst of 6 edges), ck_fall_delay_ns,
* bs_delay_ns (D to BS, worst of rising and falling), errors (CK, TMX, TMXB, RSTX, BS
* levels at 39 sample points), i_vdd_ua (VDD current over 6-8 us, loads included), i_rail_ua
* (the rail's own draw: VDD current minus the VDDL load currents, idle 1-2 us).
VDD  vdds 0 {vdd}
RVDD vdds vdd 1
VDDD vddds 0 {vddd}
RVDDD vddds vddd 1
VCLK clks 0 PULSE(0 {vddd} 2u 5n 5n 245n 500n)
RCLK clks clk 50
VTM  tms 0 PWL(0 0 4.1u 0 4.105u {vddd} 7.1u {vddd} 7.105u 0)
RTM  tms tm 50
VRST rsts 0 PWL(0 {vddd} 3.05u {vddd} 3.055u 0 8.05u 0 8.055u {vddd} 8.55u {vddd} 8.555u 0)
RRST rsts rst 50
* D pattern (bit register output): changes 100 ns after each CLK rise from 2.1 us
VDS  ds 0 PWL(0 0 2.1u 0 2.105u {1.25*vdd-1.6} 2.6u {1.25*vdd-1.6} 2.605u 0
+ 3.6u 0 3.605u {1.25*vdd-1.6} 4.6u {1.25*vdd-1.6} 4.605u 0 5.1u 0 5.105u {1.25*vdd-1.6}
+ 5.6u {1.25*vdd-1.6} 5.605u 0 7.6u 0 7.605u {1.25*vdd-1.6} 8.6u {1.25*vdd-1.6} 8.605u 0)
RDS  ds dsr 50
XDI1 dm   dsr vddl 0 io_hinv wn=0.5u wp=1u
XDI2 d    dm  vddl 0 io_hinv wn=1u wp=2u
XDUT vdd 0 vddd vddl clk tm rst d ck tmx tmxb rstx bs erita_io
* VDDL loads: phase-driver chain on CK, 100 fF per stage, and a 50 uA sink from 2 us
XL1  l1 ck vddl 0 io_hinv wn=2u wp=4u
XL2  l2 l1 vddl 0 io_hinv wn=2u wp=4u
XL3  l3 l2 vddl 0 io_hinv wn=2u wp=4u
XL4  l4 l3 vddl 0 io_hinv wn=2u wp=4u
XC1  l1 0 cap_cmim w=8.2u l=8.2u
XC2  l2 0 cap_cmim w=8.2u l=8.2u
XC3  l3 0 cap_cmim w=8.2u l=8.2u
XC4  l4 0 cap_cmim w=8.2u l=8.2u
ISNK vddl 0 PWL(0 0 2u 0 2.01u 50u)
* BS load: an LV inverter with sg13g2_inv_1 sizes on VDDD
XBP  bsl bs vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1
XBN  bsl bs 0    0    sg13_lv_nmos w=0.74u l=0.13u ng=1
* TMX/TMXB/RSTX loads: test and reset switch gates (HV NMOS 1.5 um x 4, 1 um x 2)
XT1  0 tmx  0 0 sg13_hv_nmos w=6u l=0.6u ng=1
XT2  0 tmxb 0 0 sg13_hv_nmos w=6u l=0.6u ng=1
XT3  0 rstx 0 0 sg13_hv_nmos w=3u l=0.6u ng=1
.subckt io_hinv y a vp vn wn=1u wp=2u
XP y a vp vp sg13_hv_pmos w={wp} l=0.5u ng=1
XN y a vn vn sg13_hv_nmos w={wn} l=0.6u ng=1
.ends io_hinv
.save v(vddl) v(vddd) v(clk) v(ck) v(tm) v(tmx) v(tmxb) v(rst) v(rstx) v(d) v(bs) i(VDD) i(ISNK)
.control
tran 0.5n 10u
meas tran vddl_min_v min v(vddl) from=1u to=10u
meas tran vddl_max_v max v(vddl) from=1u to=10u
meas tran vddl_idle_v avg v(vddl) from=1u to=2u
meas tran vddl_load_v avg v(vddl) from=6u to=8u
let vh = vddl_load_v/2
meas tran vddd_v avg v(vddd) from=0 to=1u
let vhd = 0.5*vddd_v
* CLK -> CK delay, cycles 2-7 (CLK rises at 2 us + k*500 ns)
let ckd = 0
let ckf = 0
let k = 2
while k < 8
  let t0 = 1.99u + k*500n
  meas tran tc when v(clk)=$&vhd rise=1 td=$&t0
  meas tran tk when v(ck)=$&vh rise=1 td=$&t0
  if tk - tc gt ckd
    let ckd = tk - tc
  end
  let t1 = t0 + 240n
  meas tran tcf when v(clk)=$&vhd fall=1 td=$&t1
  meas tran tkf when v(ck)=$&vh fall=1 td=$&t1
  if tkf - tcf gt ckf
    let ckf = tkf - tcf
  end
  let k = k + 1
end
* D -> BS: D rises at 2.105 us and falls at 2.605 us
meas tran td1 when v(d)=$&vh rise=1 td=2u
meas tran tb1 when v(bs)=$&vhd rise=1 td=2u
meas tran td2 when v(d)=$&vh fall=1 td=2.5u
meas tran tb2 when v(bs)=$&vhd fall=1 td=2.5u
let bsd = tb1 - td1
if tb2 - td2 gt bsd
  let bsd = tb2 - td2
end
* level checks: 39 sample points, 2.2 us + k*200 ns (the 200 ns step walks over both
* clock phases); expected values from the sources, sampled 30 ns earlier at the inputs
let errs = 0
let k = 0
while k < 39
  let ts = 2.2u + k*200n
  let ti = ts - 30n
  meas tran xclk find v(clk) at=$&ti
  meas tran xck find v(ck) at=$&ts
  meas tran xtm find v(tm) at=$&ti
  meas tran xtmx find v(tmx) at=$&ts
  meas tran xtmxb find v(tmxb) at=$&ts
  meas tran xrst find v(rst) at=$&ti
  meas tran xrstx find v(rstx) at=$&ts
  meas tran xd find v(d) at=$&ti
  meas tran xbs find v(bs) at=$&ts
  let vhi = 0.8*vddl_load_v
  let vlo = 0.2*vddl_load_v
  let dhi = 0.8*vddd_v
  let dlo = 0.2*vddd_v
  if xclk gt vhd
    if xck lt vhi
      let errs = errs + 1
    end
  else
    if xck gt vlo
      let errs = errs + 1
    end
  end
  if xtm gt vhd
    if (xtmx lt vhi) or (xtmxb gt vlo)
      let errs = errs + 1
    end
  else
    if (xtmx gt vlo) or (xtmxb lt vhi)
      let errs = errs + 1
    end
  end
  if xrst gt vhd
    if xrstx lt vhi
      let errs = errs + 1
    end
  else
    if xrstx gt vlo
      let errs = errs + 1
    end
  end
  if xd gt vh
    if xbs lt dhi
      let errs = errs + 1
    end
  else
    if xbs gt dlo
      let errs = errs + 1
    end
  end
  let k = k + 1
end
meas tran ivdd avg i(VDD) from=6u to=8u
meas tran ividle avg i(VDD) from=1u to=2u
let ck_delay_ns = ckd*1e9
let ck_fall_delay_ns = ckf*1e9
let bs_delay_ns = bsd*1e9
let errors = errs
let i_vdd_ua = -ivdd*1e6
let i_rail_ua = -ividle*1e6
echo "ck_delay_ns = $&ck_delay_ns"
echo "ck_fall_delay_ns = $&ck_fall_delay_ns"
echo "bs_delay_ns = $&bs_delay_ns"
echo "errors = $&errors"
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_rail_ua = $&i_rail_ua"
.endc
.end
