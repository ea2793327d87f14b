ptat_loop: erita_ptat feedback loop with its V- loaded as in erita_top, broken for AC at MF's gate (Middlebrook), DC loop closed
* The loop is cut at the cell's series gate resistor RG (OUTB -> GF). Both of Middlebrook's
* injections are made with current sources on the cell's own nets, so no element of the cell
* changes and the DC loop stays closed:
*  - voltage injection: a series source vz in RG is, by Norton, a current vz/RG taken from OUTB
*    and given to GF (IVZ); Tv = -v(return side)/v(GF) = vz/v(GF) - 1;
*  - current injection: iz into GF (IIZ); Ti = i(into RG)/i(into MF's gate).
* T = (Tv*Ti - 1)/(Tv + Ti + 2). RG is measured in place first: at DC a test current into GF can
* only return through RG (a MOS gate takes none), so RG = dV/dI exactly, at this corner and temp.
* Prints loop_gain_db (at 0.01 Hz), ugf_khz and pm_deg. It prints none of them, and an "error:"
* line instead, when the DC point is not within 20 % of I_T = 3*nf*(kT/q)*ln(8)/R(T) (R from a
* replica rppd, as ptat_line), when the loop is not negative feedback at low frequency, or when
* the loop gain never crosses unity.

* VP, VDDL: their DC values; in the power-up transient ramps from zero over 2 us (X1 held)
VP  vp 0 dc {vdd} pwl(0 0 2u {vdd})
XDUT vp vnc 0 erita_ptat
* The cell's V- loaded as erita_top has it at TM = 0 (instance lines equal to its lines): the
* T-switch (TMXB at VDDL = 1.25 VDD - 1.6 V, io_tran's nominal rail), the dump switch held off at
* VCM, the filter (20 kohm rppd, 5 pF cmim) and the wire load. X1 is an ideal source at VCM: OTA1
* holds X1 as its integrator's virtual ground with an open-loop gain of some hundreds at this
* loop's 0.3-0.5 MHz crossing, so X1's impedance (~0.5 kohm) is small beside the filter's 20 kohm:
* with 2 kohm behind X1 the margin fell 0.13 deg at most (fast and typical, a scratch run).
VX1 X1 0 dc 0.4
VCM VCM 0 dc 0.4
VTMX TMX 0 0
VTMXB TMXB 0 dc {1.25*vdd - 1.6} pwl(0 0 2u {1.25*vdd - 1.6})
XSA1 VNC  TMXB MA   VSS sg13_hv_nmos w=1.5u l=0.6u
XSA2 MA   TMXB XF   VSS sg13_hv_nmos w=1.5u l=0.6u
XRF  XF   X1   VSS  rppd w=0.5u l=38.5u b=0
XCF  VNC  VSS  cap_cmim w=57.7u l=57.7u
XSA3 MA   TMX  VCM  VSS sg13_hv_nmos w=0.5u l=0.6u
XSD  VNC  TMX  DUMP VSS sg13_hv_nmos w=1.5u l=0.6u
XSDV DUMP TMXB VCM  VSS sg13_hv_nmos w=0.5u l=0.6u
XW5 VNC  VSS cparasitic c=10f
VSS VSS 0 0
IVZ xdut.outb xdut.gf dc 0 ac 0
IIZ 0 xdut.gf dc 0 ac 0

* replica of the cell's R (same w, l), 0.5 uA test current (the cell's own ~54 mV drop)
IRR 0 rr dc 0.5u
XRR rr 0 0 rppd w=2u l=41.775u b=18
* absolute temperature of the run, for the design value
BTK tk 0 v=temper+273.15

* Initial guess for the DC solver only; the solution itself is checked against the design value.
* The DC points start from the end of a 40 us power-up transient from zero (uic): every node of
* the cell as a .nodeset (ns_k by alterparam, use_ns = 1). The solver's gmin steps alone can
* land the drawn cell in another state at slow, -40 C (design notes, drawn erita_ptat 10).
* No nodeset stands during the power-up: under uic ngspice starts the transient from the nodesets,
* which with VP at 0 V forward-biases the quad's junctions by about 3 V (its first step failed at
* 125 C on the centroid array).
.param use_ns=0 ns_1=0 ns_2=0 ns_3=0 ns_4=0 ns_5=0 ns_6=0 ns_7=0 ns_8=0 ns_9=0 ns_10=0
.if (use_ns == 1)
.nodeset v(xdut.vb)={ns_1} v(xdut.vc)={ns_2} v(xdut.c1)={ns_3} v(xdut.c8)={ns_4}
+ v(xdut.e8)={ns_5} v(xdut.ga)={ns_6} v(xdut.outb)={ns_7} v(xdut.gf)={ns_8} v(xdut.sa)={ns_9}
+ v(xdut.sb)={ns_10}
.endif

.control
* the DC points' start: a power-up transient
tran 20n 40u uic
let nt = length(time)
set kn = 1
foreach nd xdut.vb xdut.vc xdut.c1 xdut.c8 xdut.e8 xdut.ga xdut.outb xdut.gf xdut.sa xdut.sb
  let nv = v($nd)[nt-1]
  alterparam ns_$kn = $&nv
  let kk = $kn + 1
  set kn = "$&kk"
end
alterparam use_ns = 1
reset
* RG in place, from two DC points
op
set p_op0 = $curplot
let va0 = v(xdut.gf) - v(xdut.outb)
let i_design = 3*1.018*8.617333e-5*v(tk)*ln(8)/(v(rr)/0.5e-6)
let state_err = abs(i(vx1)/i_design - 1)
alter @iiz[dc] = 100e-9
op
set p_op1 = $curplot
let rg = (v(xdut.gf) - v(xdut.outb) - {$p_op0}.va0)/100e-9
alter @iiz[dc] = 0
print rg
* voltage injection, vz = rg * 1 A
alter @ivz[acmag] = 1
ac dec 40 0.01 1e9
set p_acv = $curplot
let vgf_v = v(xdut.gf)
alter @ivz[acmag] = 0
* current injection, iz = 1 A
alter @iiz[acmag] = 1
ac dec 40 0.01 1e9
let irg = (v(xdut.gf) - v(xdut.outb))/{$p_op1}.rg
let igate = 1 - irg
let ti = irg/igate
let tv = {$p_op1}.rg/{$p_acv}.vgf_v - 1
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/pi
let loop_gain_db = tdb[0]
let ph_low = tph[0]
let serr = {$p_op0}.state_err
let ok = 1
if serr > 0.2
  echo "error: ptat_loop: the operating point is more than 20 % from the design value"
  let ok = 0
end
if abs(ph_low) > 90
  echo "error: ptat_loop: the loop is not negative feedback at low frequency"
  let ok = 0
end
if ok > 0
  let ugf = -1
  meas ac ugf when tdb=0 fall=1
  if ugf > 0
    meas ac phu find tph at=ugf
    let ugf_khz = ugf/1e3
    let pm_deg = 180 + phu
    print loop_gain_db ugf_khz pm_deg
  else
    echo "error: ptat_loop: the loop gain never crosses unity"
  end
end
.endc
.end
