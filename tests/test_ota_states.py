"""ota1_ac and ota2_ac: their .control code on a stand-in loop with known answers, their
netlist against erita_top's, and the OTA's generated output R-C.

The stand-in (TEMPLATE) has the bench's node and source names and a two-pole loop whose load
changes with the switch state; its return ratio is computed here.
A wrong sign, a factor of 2, a wrong pick of the worst state or a failed check must show as a
wrong figure or as an "error:" line with no figure.
"""
import math
import re
import sys

import numpy as np
import pytest

from conftest import ROOT, edit, instances, joined_lines, run_control

sys.path.insert(0, str(ROOT / "sizing"))
import erita_ota  # noqa: E402

TEMPLATE = """\
ota_ac stand-in: a two-pole loop broken at INN, with the bench's sources, branch plates and cell current
* @XL@ and @VL@ are the loop's virtual ground and output (x1 v1 for ota1_ac, x2 v2 for ota2_ac);
* @XO@ is held at VCM and @VO@ at 1.4 V. G1 (1 mS into R1 || C1: gain 1, a pole at 300 MHz)
* then G2 (G2V into RO || CL) invert; CF closes the loop on the virtual ground, which CX loads
* on the driver side and CIN on the input side. Return ratio of G1:
*   T(s) = G2V Zo(s) CF/(CF + CX + CIN)/(1 + s R1 C1),
*   Zo = 1/(1/RO + s CL + s CF (CX + CIN)/(CF + CX + CIN)).
* RO, CL and G2V change with the state (s_p2, s_d, s_f as the bench sets them).
.param s_p2=0 s_d=0 s_f=0
.param ro1=1meg ro2=2meg ro3=3meg ro4=4meg cl1=0.1p cl2=0.6p cl3=1.1p cl4=1.6p
.param g2v1=1m g2v2=1m g2v3=1m g2v4=1m
.param ro={ro1 + (ro2 - ro1)*s_p2 + (ro3 - ro2)*s_p2*s_d + (ro4 - ro3)*s_f}
.param cl={cl1 + (cl2 - cl1)*s_p2 + (cl3 - cl2)*s_p2*s_d + (cl4 - cl3)*s_f}
.param g2v={g2v1 + (g2v2 - g2v1)*s_p2 + (g2v3 - g2v2)*s_p2*s_d + (g2v4 - g2v3)*s_f}
VCM vcm 0 0.4
VREF vref 0 1.2
* the OTA's supply current (330 uA) and the cell's (1.5 uA)
VDDA vdda 0 3.3
RDDA vdda 0 10k
VPT vpt 0 3.3
IPT vpt 0 1.5u
G1 n1 0 inn vcm 1m
R1 n1 0 1k
C1 n1 0 0.5305p
G2 0 @VL@ n1 0 {g2v}
RO @VL@ 0 {ro}
CL @VL@ 0 {cl}
CF @VL@ @XL@ 3.2p
CX @XL@ 0 0.3p
CIN inn 0 0.3p
LQ @VL@ q {lhold}
VQ q @XL@ dc 1.0
VINJ inn @XL@ dc 0 ac 0
IINJ 0 inn dc 0 ac 0
RXO @XO@ vcm 1k
VVO @VO@ 0 1.4
* branch plates: bp = fb v(x), tp = ft v(in), as each state puts them
.subckt sbr in x fb=0 ft=0
BBP bp 0 v = {fb}*v(x)
BTP tp 0 v = {ft}*v(in)
RNI ni 0 1meg
.ends
XDAC1 vref x1 sbr fb={s_p2*s_d} ft=0
XCS2  v1 x2 sbr fb={s_p2} ft={s_p2}
XDAC2 vref x2 sbr fb={s_p2*(1 - s_d)} ft={(1 - s_p2)*(1 - s_d)}
XDACB vref x2 sbr fb={s_p2} ft={1 - s_p2}
"""
# the loop's nodes in each bench: virtual ground, output; the other integrator's
NODES = {"ota1_ac": ("x1", "v1", "x2", "v2"), "ota2_ac": ("x2", "v2", "x1", "v1")}
STATES = ("p1", "p2d0", "p2d1", "p2d1f")


DC_START = ROOT / "benches" / "ota_dc_start.inc"
INCLUDE = ".include $ROOT/benches/ota_dc_start.inc"


def dc_start():
    """The benches' DC-start include (lhold, use_ns, ns_k, their nodesets, and the .control part
    that runs the power-up transient), and 1 Mohm holders for the nodes it names that the
    stand-in lacks, so that the power-up transient and nodeset passes run on the stand-in
    without an ngspice error."""
    block = DC_START.read_text()
    nodes = re.findall(r"v\(([^)]+)\)=\{ns_\d+\}", block)
    have = {"inn", "vcm", "vref", "x1", "x2", "v1", "v2", "q"}
    inner = {}
    lines = [".param vdd=3.3"]
    for k, n in enumerate(nodes):
        if "." in n:
            inst, net = n.split(".", 1)
            if not inst.startswith(("xdac", "xcs2")):
                inner.setdefault(inst, []).append(net)
        elif n not in have:
            lines.append(f"RH{k} {n} 0 1meg")
    for inst, nets in inner.items():
        lines.append(f".subckt hold_{inst}")
        lines += [f"R{j} {net} 0 1meg" for j, net in enumerate(nets)]
        lines += [".ends", f"{inst} hold_{inst}"]
    # the include last: its .control part must run before the bench's
    return "\n".join(lines) + "\n" + block


def stand_in(bench, **params):
    xl, vl, xo, vo = NODES[bench]
    text = (TEMPLATE.replace("@XL@", xl).replace("@VL@", vl)
            .replace("@XO@", xo).replace("@VO@", vo)) + dc_start()
    if params:
        for line in [l for l in text.splitlines() if l.startswith((".param ro1=", ".param g2v1="))]:
            values = dict(kv.split("=") for kv in line.split()[1:])
            values.update({k: str(v) for k, v in params.items() if k in values})
            text = edit(text, line, ".param " + " ".join(f"{k}={v}" for k, v in values.items()))
    return text


def loop(ro, cl, g2v=1e-3, r1=1e3, c1=0.5305e-12, cf=3.2e-12, cx=0.3e-12, cin=0.3e-12):
    """(gain dB at 1 Hz, unity gain MHz, phase margin deg) of the stand-in's return ratio."""
    def t(f):
        s = 2j * np.pi * f
        zo = 1 / (1 / ro + s * cl + s * cf * (cx + cin) / (cf + cx + cin))
        return g2v * zo * cf / (cf + cx + cin) / (1 + s * r1 * c1)
    f = np.logspace(0, 10, 200001)
    mag = np.abs(t(f))
    k = np.nonzero(mag < 1)[0][0]
    fu = np.exp(np.interp(0.0, [-np.log(mag[k - 1]), -np.log(mag[k])], np.log(f[k - 1:k + 1])))
    return 20 * math.log10(g2v * ro), fu / 1e6, 180 + np.angle(t(fu), deg=True)


LIGHT_FIRST = dict(ro1="1meg", ro2="2meg", ro3="3meg", ro4="4meg",
                   cl1="0.1p", cl2="0.6p", cl3="1.1p", cl4="1.6p")
HEAVY_FIRST = dict(ro1="4meg", ro2="3meg", ro3="2meg", ro4="1meg",
                   cl1="1.6p", cl2="1.1p", cl3="0.6p", cl4="0.1p")


def known(order):
    ro = {"1meg": 1e6, "2meg": 2e6, "3meg": 3e6, "4meg": 4e6}
    cl = {"0.1p": 0.1e-12, "0.6p": 0.6e-12, "1.1p": 1.1e-12, "1.6p": 1.6e-12}
    return {s: loop(ro[order[f"ro{k}"]], cl[order[f"cl{k}"]]) for k, s in enumerate(STATES, 1)}


@pytest.mark.parametrize("bench", sorted(NODES))
@pytest.mark.parametrize("order", ["light_first", "heavy_first"])
def test_known_states_and_worst(tmp_path, bench, order):
    params = LIGHT_FIRST if order == "light_first" else HEAVY_FIRST
    want = known(params)
    if order == "light_first":
        # the hand figures of the stand-in (state p1: 187.7 MHz, 58.05 deg)
        assert want["p1"][1] == pytest.approx(187.7, rel=1e-3)
        assert want["p1"][2] == pytest.approx(58.05, abs=0.05)
    r = run_control(bench, stand_in(bench, **params), tmp_path)
    assert r.errors == []
    # the DC start (power-up transient, nodesets by alterparam) ran without an ngspice error
    assert [l for l in (r.out + r.err).splitlines() if "rror" in l] == []
    assert r.figures["idd_ota_ua"] == pytest.approx(330.0, rel=1e-6)
    for s, (gain, fu, pm) in want.items():
        assert r.figures[f"gain_{s}_db"] == pytest.approx(gain, abs=0.05)
        assert r.figures[f"ugf_{s}_mhz"] == pytest.approx(fu, rel=0.005)
        assert r.figures[f"pm_{s}_deg"] == pytest.approx(pm, abs=0.3)
    # each of the three is the lowest over the states, wherever that lies
    assert r.figures["gain_db"] == pytest.approx(min(w[0] for w in want.values()), abs=0.05)
    assert r.figures["ugf_mhz"] == pytest.approx(min(w[1] for w in want.values()), rel=0.005)
    assert r.figures["pm_deg"] == pytest.approx(min(w[2] for w in want.values()), abs=0.3)
    low_pm = min(want, key=lambda s: want[s][2])
    assert low_pm == ("p1" if order == "light_first" else "p2d1f")


def no_worst(r):
    return not {"gain_db", "ugf_mhz", "pm_deg"} & set(r.figures)


@pytest.mark.parametrize("bench", sorted(NODES))
def test_state_off_its_operating_point_prints_no_figure(tmp_path, bench):
    # DAC1's X side stays at VSS in phase 2 with D = 1: those two states are not what they claim
    r = run_control(bench, edit(stand_in(bench), "XDAC1 vref x1 sbr fb={s_p2*s_d} ft=0",
                                "XDAC1 vref x1 sbr fb=0 ft=0"), tmp_path)
    for s in ("p2d1", "p2d1f"):
        assert not {f"pm_{s}_deg", f"ugf_{s}_mhz", f"gain_{s}_db"} & set(r.figures)
    assert no_worst(r)
    assert "pm_p1_deg" in r.figures and "pm_p2d0_deg" in r.figures
    assert len([e for e in r.errors if "p2d1" in e and "operating point" in e]) == 2


@pytest.mark.parametrize("bench", sorted(NODES))
def test_cell_off_fails_every_state(tmp_path, bench):
    r = run_control(bench, edit(stand_in(bench), "IPT vpt 0 1.5u", "IPT vpt 0 0"), tmp_path)
    assert not [k for k in r.figures if k.startswith(("gain", "ugf", "pm"))]
    assert len([e for e in r.errors if "operating point" in e]) == 4


@pytest.mark.parametrize("bench", sorted(NODES))
def test_no_unity_crossing_in_range_prints_no_figure(tmp_path, bench):
    # phase 2, D = 0 with 10^4 times the gain: T crosses unity near 30 GHz
    r = run_control(bench, stand_in(bench, g2v2="10"), tmp_path)
    assert "ugf_p2d0_mhz" not in r.figures and "pm_p2d0_deg" not in r.figures and no_worst(r)
    assert any("0 times" in e for e in r.errors)


@pytest.mark.parametrize("bench", sorted(NODES))
@pytest.mark.parametrize("swap", ["vinj", "iinj", "feedback"])
def test_swapped_sign_fails(tmp_path, bench, swap):
    xl, vl = NODES[bench][:2]
    old, new = {
        "vinj": (f"VINJ inn {xl} dc 0 ac 0", f"VINJ {xl} inn dc 0 ac 0"),
        "iinj": ("IINJ 0 inn dc 0 ac 0", "IINJ inn 0 dc 0 ac 0"),
        "feedback": (f"G2 0 {vl} n1 0 {{g2v}}", f"G2 {vl} 0 n1 0 {{g2v}}"),
    }[swap]
    r = run_control(bench, edit(stand_in(bench), old, new), tmp_path)
    assert not [k for k in r.figures if k.startswith(("ugf", "pm"))]
    assert r.errors


@pytest.mark.parametrize("bench", sorted(NODES))
def test_half_gain_moves_the_figures(tmp_path, bench):
    r = run_control(bench, edit(stand_in(bench), "G1 n1 0 inn vcm 1m", "G1 n1 0 inn vcm 0.5m"),
                    tmp_path)
    gain, fu, pm = loop(1e6, 0.1e-12, g2v=0.5e-3)
    assert r.figures["gain_p1_db"] == pytest.approx(gain, abs=0.05)
    assert r.figures["ugf_p1_mhz"] == pytest.approx(fu, rel=0.005)
    assert r.figures["pm_p1_deg"] == pytest.approx(pm, abs=0.3)


# ---- the benches' netlist is erita_top's integrator core ------------------------------
# Top instances a bench leaves out: the logic (its gates are the bench's sources), the test
# pad's switch (off, behind XST2, itself off) and the logic's wire loads.
LEFT_OUT = {"XIO", "XCTRL", "XST1", "XW6", "XW7"}
# pins a bench moves: the OTA under test to its own supply and INN to the injection point;
# the cell to its own supply, whose current is a state check
MOVED = {"ota1_ac": {"XOTA1": {1: "VDDA", 4: "INN"}, "XPTAT": {1: "VPT"}},
         "ota2_ac": {"XOTA2": {1: "VDDA", 4: "INN"}, "XPTAT": {1: "VPT"}}}


def top_core():
    text = (ROOT / "spice" / "erita_top.spice").read_text()
    body = re.search(r"^\.subckt erita_top.*?$(.*?)^\.ends", text, re.M | re.S | re.I).group(1)
    return instances(body)


@pytest.mark.parametrize("bench", sorted(NODES))
def test_bench_netlist_is_the_top_core(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    netlist = text[:re.search(r"^\.control", text, re.M | re.I).start()]
    have = instances(netlist)
    top = top_core()
    for name, tokens in top.items():
        if name in LEFT_OUT:
            assert name not in have
            continue
        want = list(tokens)
        for pin, node in MOVED[bench].get(name, {}).items():
            want[pin] = node
        assert have.get(name) == want, f"{bench}: {name} differs from erita_top"


def test_top_parse_finds_the_core():
    # a garbled or renamed top must not pass the comparison above by finding nothing
    top = top_core()
    assert {"XOTA1", "XOTA2", "XCI1", "XCI2", "XDAC1", "XCS2", "XDAC2", "XDACB"} <= set(top)
    assert top["XOTA1"][4] == "X1" and top["XOTA2"][4] == "X2"
    with pytest.raises(AttributeError):
        re.search(r"^\.subckt erita_top.*?$(.*?)^\.ends", "* no top\n", re.M | re.S | re.I).group(1)


# ---- the output R-C --------------------------------------------------------------------
def test_output_rc_sizes():
    rc = erita_ota.output_rc()
    # the square cmim gives C_OUT at 1.5 fF/um2
    assert 1.5e-15 * rc["side"] ** 2 == pytest.approx(0.25e-12, rel=2e-3)
    # the rppd: 260 ohm/sq over (W + 0.006 um) plus 35 ohm um at each end, 5 kohm per unit
    # and 5/3 kohm for OTA1's three units (width times mult)
    def r(w):
        return 260.0 * rc["lr"] / (w + 0.006) + 2 * 35.0 / w
    assert r(rc["wr"]) == pytest.approx(5e3, rel=2e-3)
    assert r(3 * rc["wr"]) == pytest.approx(5e3 / 3, rel=5e-3)
    assert rc["f_zero"] == pytest.approx(127.3e6, rel=2e-3)


def test_generated_sizes_are_current(tmp_path):
    tables = erita_ota.load_tables(str(ROOT / "tables"))
    dev, est = erita_ota.size(tables)
    out = tmp_path / "ota.spice"
    erita_ota.write(dev, est, str(out), "tables")
    assert out.read_text() == (ROOT / "spice" / "sizes" / "erita_ota.spice").read_text()
    params = dict(kv.split("=") for line in out.read_text().splitlines()
                  if line.startswith(".param") for kv in line.split()[1:])
    assert params["ota_wcl"] == params["ota_lcl"] == f"{est['out_rc']['side']:g}u"


# ---- the DC point's second start: one .nodeset per free node, in the order of nsn -------------
def nodeset_problems(text):
    """What is wrong between a bench's ns_k nodesets, their .param line and its nsn list."""
    lines = joined_lines(text)
    pairs = [(m.group(1).lower(), int(m.group(2))) for l in lines if l.lower().startswith(".nodeset")
             for m in re.finditer(r"v\(([^)]+)\)=\{ns_(\d+)\}", l, re.I)]
    params = [int(k) for l in lines if l.lower().startswith(".param")
              for k in re.findall(r"\bns_(\d+)=", l)]
    nsn = []
    for l in lines:
        m = re.match(r"\s*set nsn = \( (.*) \)\s*$", l)
        if m:
            nsn += [w.lower() for w in m.group(1).split() if w != "$nsn"]
    problems = []
    if not pairs:
        problems.append("no ns_k nodesets")
    if [k for _, k in pairs] != list(range(1, len(pairs) + 1)):
        problems.append("ns_k not numbered 1..N in order")
    if sorted(params) != list(range(1, len(pairs) + 1)):
        problems.append(".param does not declare ns_1..ns_N once each")
    if [n for n, _ in pairs] != nsn:
        problems.append("nsn is not the nodesets' node list in their order")
    return problems


def defined_nodes(bench_text):
    """{node} of the bench's own lines and {instance: {node}} of the cells they place (schematic)."""
    top = set()
    inner = {}
    for name, tok in instances(bench_text, "XxLlVvRrIi").items():
        nodes = [t.lower() for t in tok[1:] if "=" not in t]
        if name.startswith("X"):
            cell = nodes[-1]
            path = ROOT / "spice" / f"{cell}.spice"
            if path.exists():
                sub = set()
                for t in instances(path.read_text(), "Xx").values():
                    sub |= {w.lower() for w in t[1:] if "=" not in w}
                inner[name.lower()] = sub
            nodes = nodes[:-1]
        top |= set(nodes[:2] if name[0] in "VvRrIiLl" else nodes)
    return top, inner


def test_nodesets_follow_nsn():
    assert nodeset_problems(DC_START.read_text()) == []


@pytest.mark.parametrize("bench", sorted(NODES))
def test_bench_includes_the_dc_start_once(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert [l for l in text.splitlines() if "ota_dc_start" in l and not l.startswith("*")] == [INCLUDE]
    # ahead of the bench's own .control section, and no DC-start copy of its own
    assert text.index(INCLUDE) < re.search(r"^\.control", text, re.M).start()
    assert not re.search(r"\bns_\d+|set nsn =|use_ns = 1", text)


def test_dc_start_has_one_control_part():
    text = DC_START.read_text()
    assert len(re.findall(r"^\.control\s*$", text, re.M)) == 1
    assert len(re.findall(r"^\.endc\s*$", text, re.M)) == 1
    assert text.rstrip().endswith("\n.endc")


@pytest.mark.parametrize("bench", sorted(NODES))
def test_nsn_names_nodes_of_the_circuit(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    top, inner = defined_nodes(text)
    nsn = re.findall(r"v\(([^)]+)\)=\{ns_\d+\}", DC_START.read_text())
    assert len(nsn) == 78
    missing = [n for n in nsn if ("." in n and n.split(".")[1] not in inner.get(n.split(".")[0], set()))
               or ("." not in n and n not in top)]
    assert missing == []


@pytest.mark.parametrize("change", ["swap", "drop_param", "extra_name"])
def test_nodeset_problems_are_found(change):
    text = DC_START.read_text()
    if change == "swap":
        text = text.replace("v(dump)={ns_1} v(gd)={ns_2}", "v(gd)={ns_1} v(dump)={ns_2}")
    elif change == "drop_param":
        text = text.replace(" ns_40=0", "")
    else:
        text = text.replace("set nsn = ( dump gd", "set nsn = ( dump gd x9")
    assert len(nodeset_problems(text)) == 1
