"""The .control code of cmp_tran, ctrl_tran and io_tran, verbatim, on stand-in circuits with known answers.

Each stand-in has the node and source names that the bench's .control section uses. cmp_tran's
(tests/cases/cmp_ideal.cir) is an ideal clocked comparator with a known trip point and output
delay behind the bench's charge source; ctrl_tran's and io_tran's are written here as sources
whose edges are placed at known times, so that every figure is known by hand. A wrong sign, a
factor of 2, a wrong edge or a missing input must show as a wrong figure, or as an "error:"
line with no figure.
"""
import math

import pytest

from conftest import CASES, edit, run_control

CMP = (CASES / "cmp_ideal.cir").read_text()
CMP_PARAMS = ".param off=3m g=1 tau=4n tinv=1 tv2=1p"


def cmp_run(tmp_path, **kw):
    values = {"off": "3m", "g": "1", "tau": "4n", "tinv": "1", "tv2": "1p"} | kw
    line = ".param " + " ".join(f"{k}={v}" for k, v in values.items())
    return run_control("cmp_tran", edit(CMP, CMP_PARAMS, line), tmp_path)


# ---- cmp_tran: offset by search, decisions, decision time ----------------------------
# the stand-in's Q crosses 50 % ln(2) tau after the strobe's 50 % crossing
@pytest.mark.parametrize("off_mv, g", [(3.0, 1), (-3.0, 1), (3.0, 2), (-7.3, 0.8),
                                       (40.0, 1), (-100.0, 1)])
def test_cmp_offset_known_answer(tmp_path, off_mv, g):
    # both signs, a charge source twice as strong as the bench assumes, and trip points
    # outside the first bracket (+-16 mV: it widens to 64 and 256 mV)
    r = cmp_run(tmp_path, off=f"{off_mv}m", g=g)
    assert r.errors == []
    f = r.figures
    assert 0 < f["offset_res_mv"] <= 0.3
    assert abs(f["offset_mv"] - off_mv) <= f["offset_res_mv"] / 2 + 1e-3
    assert f["errors"] == 0


@pytest.mark.parametrize("tau, t_ns", [("4n", 4 * math.log(2)), ("8n", 8 * math.log(2))])
def test_cmp_decision_time_known_answer(tmp_path, tau, t_ns):
    r = cmp_run(tmp_path, tau=tau)
    assert r.errors == []
    assert r.figures["t_decide_ns"] == pytest.approx(t_ns, rel=0.03)


def test_cmp_trip_outside_256_mv_is_an_error(tmp_path):
    r = cmp_run(tmp_path, off="300m")
    assert not {"offset_mv", "t_decide_ns", "errors"} & set(r.figures)
    assert any("does not bracket" in e for e in r.errors)


def test_cmp_inverted_comparator_is_an_error(tmp_path):
    # Q = 1 below the trip point: no bracket at any width
    r = cmp_run(tmp_path, tinv="0")
    assert not {"offset_mv", "t_decide_ns"} & set(r.figures)
    assert any("does not bracket" in e for e in r.errors)


def test_cmp_every_pattern_decision_wrong_gives_no_time(tmp_path):
    # right through the search (strobes 0-9, to 5.03 us), inverted from 5.2 us: all eight
    # pattern decisions are wrong, so there is no decision time, and never a 0
    r = cmp_run(tmp_path, tinv="5.2u")
    assert r.figures["errors"] == 8
    assert "t_decide_ns" not in r.figures
    assert any("no pattern strobe toggled Q rightly" in e for e in r.errors)


def test_cmp_unsettled_v2_is_an_error(tmp_path):
    # V2 behind 1 kohm and 100 pF (tau 100 ns): after the 0.7 V step of the pattern's first
    # strobe, the +2 mV level is still far off at the next strobe
    r = cmp_run(tmp_path, tv2="100n")
    assert any("not settled" in e for e in r.errors)


def test_cmp_missing_strobe_is_an_error(tmp_path):
    r = run_control("cmp_tran", edit(CMP, "VCKC ckc 0 PULSE(0 2.5 530n 1n 1n 230n 500n)",
                                     "VCKC ckc 0 0"), tmp_path)
    assert not {"offset_mv", "t_decide_ns", "errors"} & set(r.figures)
    assert any("no strobe" in e for e in r.errors)


# ---- ctrl_tran: a stand-in of erita_ctrl's outputs, edges at known times ----------------
PAT = [1, 1, 1, 0, 1, 1, 0, 0, 1, 0, 1, 1]           # the deck's pattern, strobes 0-11
VL = 2.5
EDGE = 1.0                                            # ns, every edge of the stand-in


def pwl(name, node, level0, edges, high=VL):
    """A PWL source: level0 (0 or 1) at t = 0, then (t_ns, level) edges of EDGE ns, or
    (t_ns, level, ramp_ns) edges of their own length."""
    pts, lev = [(0.0, level0)], level0
    for t, l, *ramp in sorted(edges):
        if l != lev:
            pts += [(t, lev), (t + (ramp[0] if ramp else EDGE), l)]
            lev = l
    body = " ".join(f"{t:.4f}n {v * high:g}" for t, v in pts)
    return f"{name} {node} 0 PWL({body})"


def ctrl_circuit(**kw):
    """erita_ctrl's outputs for 13 clocks (tc = 500 + 500 k ns), times in ns after tc."""
    p = dict(f2=5.0, r1=25.0, f1e=245.0, f1=250.0, r2=270.0, f2e=495.0, f2p=505.0,
             s1=1.1, s1b=0.8, bv=0.5, ti=1.9, tib=1.7, s2=1.1, s2b=0.8, bx=0.3, tv1=0.7,
             tv2=1.0, tf1=5.0, tf1r=340.0, ckc=26.0, tdr=70.0, tdf=75.0, dglitch=None,
             tf1_d0=None, d_rst=None, p1_dead=False, d_stuck=False, bvb=0.3, tvb=33.0,
             bx1_ramp=30.0, bx1_ramps={}, bx1_dead=None)
    p.update(kw)
    exp = [0, 0] + PAT[2:] + [PAT[-1]]                # D of clocks 0-12 (RST: 0, 1)
    if p["d_rst"] is not None:
        exp[p["d_rst"]] = 1
    if p["d_stuck"]:
        exp = [0] * len(exp)
    e = {n: [] for n in ["p1", "p2", "p1e", "p2e", "ckc", "s1", "s1b", "s2", "s2b", "bv1",
                         "ti1", "tib1", "bx1", "tv1", "tf1", "bv2", "ti2", "tib2", "bx2",
                         "tv2", "d", "bvb", "tvb"]}
    for k in range(13):
        tc = 500.0 + 500.0 * k
        d = exp[k]
        e["p2"] += [(tc + p["f2"], 0), (tc + p["r2"], 1)]
        e["p1"] += [(tc + p["r1"], 1), (tc + p["f1"], 0)]
        e["p1e"] += [(tc + p["r1"] + 2, 1), (tc + p["f1e"], 0)]
        e["p2e"] += [(tc + p["r2"] + 2, 1), (tc + p["f2e"], 0)]
        e["ckc"] += [(tc + p["ckc"], 1), (tc + p["f1"], 0)]
        e["s1"] += [(tc + p["r1"] + 3, 1), (tc + p["f1e"] + p["s1"], 0)]
        e["s1b"] += [(tc + p["r1"] + 3, 0), (tc + p["f1e"] + p["s1b"], 1)]
        e["s2"] += [(tc + p["r2"] + 3, 1), (tc + p["f2e"] + p["s2"], 0)]
        e["s2b"] += [(tc + p["r2"] + 3, 0), (tc + p["f2e"] + p["s2b"], 1)]
        # DACB's X side to VSS after S1, its IN side to VSS until the next S1
        e["bvb"] += [(tc + p["r1"] + 5, 1), (tc + p["f1e"] + p["bvb"], 0)]
        e["tvb"] += [(tc + p["r2"] + 3, 1), (tc + p["f2e"] + p["tvb"], 0)]
        # the register: D changes tdr (rising) or tdf (falling) after CKC's 50 % crossing
        if k > 0 and exp[k] != exp[k - 1]:
            t50 = tc + p["ckc"] + EDGE / 2 + (p["tdr"] if d else p["tdf"])
            e["d"].append((t50 - EDGE / 2, d))
        if k == p["dglitch"]:
            e["d"] += [(tc + 400, 1 - d), (tc + 420, d)]
        # DAC1's gates (D = 1) and DAC2's (D = 0), opening at the ends of P1 and P2
        one, two = ("bv1", "ti1", "tib1", "bx1", "tv1"), ("bv2", "ti2", "tib2", "bx2", "tv2")
        bv, ti, tib, bx, tv = one if d else two
        e[bv] += [(tc + p["r1"] + 2, 1), (tc + p["f1e"] + p["bv"], 0)]
        e[ti] += [(tc + p["r1"] + 4, 1), (tc + p["f1e"] + p["ti"], 0)]
        e[tib] += [(tc + p["r1"] + 4, 0), (tc + p["f1e"] + p["tib"], 1)]
        # BX1 rises on a ramp of bx1_ramp ns (10-90 %: 0.8 of it), or of bx1_ramps[k] in clock k
        ramp = p["bx1_ramps"].get(k, p["bx1_ramp"]) if d else EDGE
        if not (d and k == p["bx1_dead"]):
            e[bx] += [(tc + p["r2"] + 2, 1, ramp), (tc + p["f2e"] + p["bx"], 0)]
        e[tv] += [(tc + p["r2"] + 4, 1), (tc + p["f2e"] + (p["tv1"] if d else p["tv2"]), 0)]
        if d or k == p["tf1_d0"]:
            e["tf1"] += [(tc + p["tf1r"], 1), (tc + p["f2e"] + p["tf1"], 0)]
    lines = ["ctrl_tran stand-in: erita_ctrl's outputs as sources with known edges",
             f"VDDL vddl 0 {VL}"]
    init = {"p2": 1, "s2": 0, "s2b": 1, "s1b": 1, "tib1": 1, "tib2": 1}
    for n, edges in e.items():
        node = f"xdut.{n}" if n in ("p1", "p2") else n
        if n == "p1" and p["p1_dead"]:
            lines.append("Vp1 xdut.p1 0 0")
            continue
        lines.append(pwl(f"V{n}", node, init.get(n, 0), edges))
    return "\n".join(lines) + "\n"




def test_ctrl_known_answer(tmp_path):
    r = run_control("ctrl_tran", ctrl_circuit(), tmp_path)
    assert r.errors == []
    f = r.figures
    # gaps at 10 %: (25 + 0.1) - (5 + 0.9) and (270 + 0.1) - (250 + 0.9), both 19.2 ns
    assert f["gap_ns"] == pytest.approx(19.2, abs=0.02)
    # P1E 5 ns before P1, P2E 10 ns before P2 (50 %): the smaller
    assert f["early_ns"] == pytest.approx(5.0, abs=0.02)
    # the closest pair: TV1 0.4 ns after BX1 (D = 1 clocks)
    assert f["bp_order_ns"] == pytest.approx(0.4, abs=0.02)
    assert f["td_reg_ns"] == pytest.approx(75.0, abs=0.02)
    assert f["td_reg_min_ns"] == pytest.approx(70.0, abs=0.02)
    assert f["reg_errors"] == 0 and f["tf1_errors"] == 0
    # BX1: a 30 ns ramp, 24 ns from 10 to 90 %, in every D = 1 clock
    assert f["bx1_rise_ns"] == pytest.approx(24.0, abs=0.02)
    assert f["bx1_rise_min_ns"] == pytest.approx(24.0, abs=0.02)


@pytest.mark.parametrize("ramps, slow, fast", [
    ({4: 40.0}, 32.0, 24.0),                # one slower clock: the largest
    ({5: 20.0}, 24.0, 16.0),                # one faster clock: the smallest
    ({4: 20.0, 8: 45.0}, 36.0, 16.0),       # both, in either order of the clocks
    ({4: 45.0, 8: 20.0}, 36.0, 16.0),
])
def test_ctrl_bx1_rise_both_orders(tmp_path, ramps, slow, fast):
    r = run_control("ctrl_tran", ctrl_circuit(bx1_ramps=ramps), tmp_path)
    assert r.errors == []
    assert r.figures["bx1_rise_ns"] == pytest.approx(slow, abs=0.02)
    assert r.figures["bx1_rise_min_ns"] == pytest.approx(fast, abs=0.02)


def test_ctrl_bx1_missing_rise_is_an_error(tmp_path):
    # BX1 stays low in clock 4 (D = 1): no figure, an error
    r = run_control("ctrl_tran", ctrl_circuit(bx1_dead=4), tmp_path)
    assert not {"bx1_rise_ns", "bx1_rise_min_ns", "bp_order_ns"} & set(r.figures)
    assert any("did not come" in e for e in r.errors)


@pytest.mark.parametrize("kw, gap", [
    ({"r1": 15.0}, 9.2),                    # P2 -> P1 the smaller: 15.1 - 5.9
    ({"r2": 262.0}, 11.2),                  # P1 -> P2 the smaller: 262.1 - 250.9
])
def test_ctrl_gap_both_orders(tmp_path, kw, gap):
    r = run_control("ctrl_tran", ctrl_circuit(**kw), tmp_path)
    assert r.errors == []
    assert r.figures["gap_ns"] == pytest.approx(gap, abs=0.02)


@pytest.mark.parametrize("kw, early", [
    ({"f1e": 251.0, "f1": 250.0}, -1.0),    # P1E falls 1 ns after P1: negative
    ({"f2e": 503.0}, 2.0),                  # P2E only 2 ns before P2: the smaller
])
def test_ctrl_early_both_orders(tmp_path, kw, early):
    r = run_control("ctrl_tran", ctrl_circuit(**kw), tmp_path)
    assert r.errors == []
    assert r.figures["early_ns"] == pytest.approx(early, abs=0.02)


@pytest.mark.parametrize("kw, bp", [
    ({"tv1": 0.0}, -0.3),                   # TV1 0.3 ns before BX1 opens: swapped order
    ({"tv2": 0.2}, -0.1),                   # TV2 before BX2 (D = 0 clocks)
    ({"ti": 0.3}, -0.2),                    # TI before BV at the end of P1
    ({"s2b": 0.25}, 0.25),                  # S2B (C_s2's PMOS gate) 0.25 ns after P2E
    ({"tf1": 0.1}, -0.2),                   # TF1 before BX1 (D = 1 clocks)
    ({"bvb": 1.5}, -0.7),                   # BVB (DACB's X side) opens after S1B rises (0.8)
    ({"tvb": 0.2}, 0.2),                    # TVB (DACB's IN side) 0.2 ns after P2E
])
def test_ctrl_bottom_plate_order_each_pair(tmp_path, kw, bp):
    r = run_control("ctrl_tran", ctrl_circuit(**kw), tmp_path)
    assert r.errors == []
    assert r.figures["bp_order_ns"] == pytest.approx(bp, abs=0.02)


@pytest.mark.parametrize("kw", [{"dglitch": 5}, {"d_rst": 1}])
def test_ctrl_register_errors(tmp_path, kw):
    # D leaves its level in a phase 2, or is 1 under RST
    r = run_control("ctrl_tran", ctrl_circuit(**kw), tmp_path)
    assert r.figures["reg_errors"] >= 1


@pytest.mark.parametrize("kw", [{"tf1_d0": 3}, {"tf1": 40.0}])
def test_ctrl_tf1_outside_p2_or_with_d0(tmp_path, kw):
    # TF1 in a clock with D = 0 (clock 3); TF1 still high 40 ns after P2E, past the next
    # P1's rise (every D = 1 clock)
    r = run_control("ctrl_tran", ctrl_circuit(**kw), tmp_path)
    assert r.figures["tf1_errors"] >= 1


def test_ctrl_missing_phase_is_an_error(tmp_path):
    r = run_control("ctrl_tran", ctrl_circuit(p1_dead=True), tmp_path)
    assert not {"gap_ns", "early_ns", "bp_order_ns", "td_reg_ns"} & set(r.figures)
    assert any("did not come" in e for e in r.errors)


def test_ctrl_d_never_changes(tmp_path):
    r = run_control("ctrl_tran", ctrl_circuit(d_stuck=True), tmp_path)
    assert "td_reg_ns" not in r.figures
    assert r.figures["reg_errors"] == sum(PAT[2:])
    assert any("D never changed" in e for e in r.errors)


# ---- io_tran: a stand-in of erita_io's outputs, edges at known times --------------------
def io_circuit(ck_rise=2.0, ck_fall=3.0, bs_rise=0.6, bs_fall=0.9, tmx=2.4, tmxb=3.1,
               rstx=2.0, ck_dead=False, bs_inverted=False):
    """CLK from 500 ns (500 ns period), RST 1 -> 0 at 1.2 us, 1 at 4.1 us, 0 at 4.6 us, TM 1
    from 2.6 to 3.6 us, D edges at 1.6, 2.6, 3.1, 3.6 us; outputs delayed by the arguments
    (ns, 50 % to 50 %); VDDL 2.6 V idle, a ripple between 2.4 and 2.55 V from 1.5 to 4 us."""
    clk, ck = [], []
    for k in range(10):
        tc = 500.0 + 500.0 * k
        clk += [(tc, 1), (tc + 250, 0)]
        ck += [(tc + ck_rise, 1), (tc + 250 + ck_fall, 0)]
    rst = [(1200.0, 0), (4100.0, 1), (4600.0, 0)]
    tm = [(2600.0, 1), (3600.0, 0)]
    d = [(1600.0, 1), (2600.0, 0), (3100.0, 1), (3600.0, 0)]
    bs = [(t + (bs_rise if l else bs_fall), (1 - l) if bs_inverted else l) for t, l in d]
    lines = [
        "io_tran stand-in: erita_io's outputs as sources with known edges",
        "VDDL vddl 0 PWL(0 2.6 1u 2.6 1.4u 2.5 2u 2.4 2.5u 2.5 3u 2.55 3.5u 2.5 5u 2.5)",
        "VDDD vddd 0 1.2",
        "VDD vdd 0 3.3",
        "* the VDD current: 20 uA to 1 us, 50 uA from 1.01 us",
        "IL vdd 0 PWL(0 20u 1u 20u 1.01u 50u)",
        pwl("VCLK", "clk", 0, clk, 1.2),
        pwl("VCK", "ck", 0, ck, 2.5) if not ck_dead else "VCK ck 0 0",
        pwl("VRST", "rst", 1, rst, 1.2),
        pwl("VRSTX", "rstx", 1, [(t + rstx, l) for t, l in rst], 2.5),
        pwl("VTM", "tm", 0, tm, 1.2),
        pwl("VTMX", "tmx", 0, [(t + tmx, l) for t, l in tm], 2.5),
        pwl("VTMXB", "tmxb", 1, [(t + tmxb, 1 - l) for t, l in tm], 2.5),
        pwl("VD", "d", 0, d, 2.5),
        pwl("VBS", "bs", 1 if bs_inverted else 0, bs, 1.2),
    ]
    return "\n".join(lines) + "\n"


def test_io_known_answer(tmp_path):
    r = run_control("io_tran", io_circuit(), tmp_path)
    assert r.errors == []
    f = r.figures
    assert f["vddl_max_v"] == pytest.approx(2.6, abs=1e-6)
    assert f["vddl_min_v"] == pytest.approx(2.4, abs=1e-6)
    assert f["vddl_idle_v"] == pytest.approx(2.6, abs=1e-6)
    assert f["vddl_ripple_mv"] == pytest.approx(150.0, abs=0.01)
    assert f["ck_delay_ns"] == pytest.approx(3.0, abs=0.02)       # the slower, falling edge
    assert f["rst_delay_ns"] == pytest.approx(2.0, abs=0.02)
    assert f["tm_delay_ns"] == pytest.approx(3.1, abs=0.02)       # TMXB, the slower
    assert f["bs_delay_ns"] == pytest.approx(0.9, abs=0.02)       # falling, the slower
    assert f["errors"] == 0
    assert f["i_vdd_idle_ua"] == pytest.approx(20.0, rel=1e-6)
    assert f["i_vdd_ua"] == pytest.approx(50.0, rel=1e-6)


@pytest.mark.parametrize("kw, name, value", [
    ({"ck_rise": 3.5, "ck_fall": 1.0}, "ck_delay_ns", 3.5),      # the rising edge the slower
    ({"bs_rise": 1.4, "bs_fall": 0.2}, "bs_delay_ns", 1.4),
    ({"tmx": 3.3, "tmxb": 1.0}, "tm_delay_ns", 3.3),
])
def test_io_worst_edge_both_orders(tmp_path, kw, name, value):
    r = run_control("io_tran", io_circuit(**kw), tmp_path)
    assert r.errors == []
    assert r.figures[name] == pytest.approx(value, abs=0.02)


def test_io_missing_ck_is_an_error(tmp_path):
    r = run_control("io_tran", io_circuit(ck_dead=True), tmp_path)
    assert "ck_delay_ns" not in r.figures and "errors" not in r.figures
    assert any("CK" in e for e in r.errors)


def test_io_inverted_bs_is_an_error(tmp_path):
    r = run_control("io_tran", io_circuit(bs_inverted=True), tmp_path)
    assert "bs_delay_ns" not in r.figures
    assert any("BS did not follow" in e for e in r.errors)
