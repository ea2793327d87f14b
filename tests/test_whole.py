"""Whole-circuit runs (model/whole.py, model/modulator.py): the power-up state as nodesets, the
clocked deck's clock counts, the start check; known answers and input that must fail."""
import subprocess

import pytest

from conftest import CASES, ROOT
from model import design, hv_stress, modulator, spice, whole


def test_nodesets_known_answer():
    text = whole.nodesets((CASES / "powerup_state.ic").read_text())
    assert text.splitlines() == [".nodeset v(vdd)=3.3", ".nodeset v(xdut.mid)=1.65",
                                 ".nodeset v(xdut.xr.dt)=0", ".nodeset v(b)=-0.125"]


def test_nodesets_keep_only_transistor_nodes():
    keep = {n for _, _, pins in hv_stress.devices_of(CASES / "hv_top.cir") for n in pins.values()}
    assert "xdut.mid" in keep and "b" in keep and "xdut.xr.dt" not in keep
    text = whole.nodesets((CASES / "powerup_state.ic").read_text(), keep)
    assert text.splitlines() == [".nodeset v(vdd)=3.3", ".nodeset v(xdut.mid)=1.65",
                                 ".nodeset v(b)=-0.125"]


@pytest.mark.parametrize("bad", [
    ".ic v(a) = 1\n.ic v(a) = 2\n",          # a node twice
    ".ic v(a) = 1\n.ic v(b) 2\n",            # garbled
    ".ic v(a) = 1.2.3\n",                    # not a number
    ".ic v(a) = nan\n",
    ".ic v(a) = 1e6\n",                      # no node of this circuit sits at 1 MV
    "* only comments\n",
    "",
])
def test_nodesets_garbled_fail(bad):
    with pytest.raises(spice.SimError):
        whole.nodesets(bad)


def test_wrnodev_format_is_what_nodesets_reads(tmp_path):
    """ngspice's own wrnodev output of a subcircuit node, read back."""
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "deck.sp").write_text(
        "* wrnodev\n.subckt div a b\nR1 a m 1k\nR2 m b 3k\n.ends\nV1 in 0 PWL(0 0 1u 2)\n"
        "X1 in 0 div\n.tran 10n 2u 0 10n uic\n.control\nrun\nwrnodev st.ic\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, timeout=60)
    text = whole.nodesets((tmp_path / "st.ic").read_text())
    assert ".nodeset v(x1.m)=1.5" in text.splitlines()
    assert ".nodeset v(in)=2" in text.splitlines()


def test_transistor_nodes_of_a_deck_without_one(tmp_path):
    deck = tmp_path / "r.sp"
    deck.write_text("* no transistor\nXR a 0 0 rppd w=1u l=1u b=0\nV1 a 0 1\n.end\n")
    with pytest.raises(spice.SimError):
        whole.transistor_nodes(deck)


def test_clocked_body_sets_the_counts():
    body = spice.bench_body(whole.MODULATOR)
    got = whole.clocked_body(body, 32, 16)
    assert ".param counted=32 settle=16" in got.splitlines()
    assert ".param counted=256 settle=10" not in got
    assert ".param stress=0" in got.splitlines()
    assert ".param stress=1" in whole.clocked_body(body, 32, 16, stress=True).splitlines()
    with pytest.raises(spice.SimError):
        whole.clocked_body(body.replace(".param counted=256 settle=10", ""), 32, 16)
    with pytest.raises(spice.SimError):
        whole.clocked_body(body.replace(".param stress=0", ""), 32, 16)
    with pytest.raises(spice.SimError):
        whole.clocked_body(body + "\n.param counted=8 settle=2\n", 32, 16)
    with pytest.raises(ValueError):
        whole.clocked_body(body, 0, 16)


def test_modulator_deck_counts_from_the_first_counted_clock():
    """The deck's window starts where model/bitstream.py samples the first counted bit."""
    from model import bitstream, design
    body = spice.bench_body(whole.MODULATOR)
    assert "let t0 = (4 + settle)*500n" in body
    assert bitstream.first_counted_clock(settle=0) == 4
    assert design.T_CLK == pytest.approx(500e-9)


def test_check_start_catches_the_fallback():
    whole.check_start("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    for line in ("Warning: source stepping failed", "Note: Transient op started"):
        with pytest.raises(spice.SimError):
            whole.check_start("ok\n" + line + "\n")


def test_counted_clocks():
    assert modulator.counted_clocks({}) == modulator.COUNTED_CI
    assert modulator.counted_clocks({"SIGNOFF_COUNTED": "256"}) == 256
    assert modulator.counted_clocks({"SIGNOFF_COUNTED": "256.0"}) == 256
    for bad in ("255", "0", "12.5", "many", "-2", "inf", "nan"):
        with pytest.raises(ValueError):
            modulator.counted_clocks({"SIGNOFF_COUNTED": bad})


def test_transistor_nodes_through_an_include_with_capitals(tmp_path):
    sub = tmp_path / "Cells"
    sub.mkdir()
    (sub / "Inv.spice").write_text(".subckt inv a y vp\nXP y a vp vp sg13_hv_pmos w=1u l=0.5u\n"
                                   "XN y a 0 0 sg13_hv_nmos w=1u l=0.6u\n.ends\n")
    deck = tmp_path / "top.sp"
    deck.write_text(f"* top\n.include {sub / 'Inv.spice'}\nXI IN OUT VDD inv\nV1 VDD 0 3.3\n.end\n")
    assert whole.transistor_nodes(deck) == {"in", "out", "vdd", "0"}


def test_command_main_turns_failures_into_an_error_line(capsys):
    with pytest.raises(SystemExit) as ok:
        spice.command_main(lambda: 0)
    assert ok.value.code == 0

    def fails():
        raise spice.SimError("ngspice exited 1")
    with pytest.raises(SystemExit) as bad:
        spice.command_main(fails)
    assert bad.value.code == 1
    assert capsys.readouterr().out.strip() == "error: ngspice exited 1"


def test_decks_count_the_designs_settling_clocks():
    """Every clocked deck that waits for the loop to settle after RST uses design.SETTLE_CLOCKS."""
    import re
    for name in ("modulator.sp", "ota1_settle.sp", "dac_tran.sp"):
        text = (spice.ROOT / "benches" / name).read_text()
        got = re.findall(r"\bsettle=(\d+)", text)
        assert got and all(int(g) == design.SETTLE_CLOCKS for g in got), name


def test_gate_internal_nodes_get_no_nodeset(tmp_path):
    """A NAND's stack node is left out of the nodesets; a block with a capacitor keeps its own
    internal node, and so do the gate's ports."""
    deck = tmp_path / "g.sp"
    deck.write_text("* gates\n"
                    ".subckt nand a b y vp vn\n"
                    "XP1 y a vp vp sg13_hv_pmos w=1u l=0.5u\nXP2 y b vp vp sg13_hv_pmos w=1u l=0.5u\n"
                    "XN1 y a m vn sg13_hv_nmos w=1u l=0.6u\nXN2 m b vn vn sg13_hv_nmos w=1u l=0.6u\n"
                    ".ends nand\n"
                    ".subckt sw in out g vn\nXS in g mid vn sg13_hv_nmos w=1u l=0.6u\n"
                    "XC mid vn cap_cmim w=10u l=10u\nXS2 mid g out vn sg13_hv_nmos w=1u l=0.6u\n.ends sw\n"
                    "XG1 a b y vdd 0 nand\nXW1 y o g 0 sw\nXQ c b2 e 0 npn13g2\n.end\n")
    assert whole.gate_internal(deck) == {"xg1.m"}
    nodes = whole.transistor_nodes(deck)
    assert "xg1.m" not in nodes and {"y", "a", "b", "xw1.mid", "c"} <= nodes
