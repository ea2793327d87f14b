"""gradient: drawn positions matched to the netlist's npn units, dtemp from them, and the figures."""
import math

import pytest

from conftest import CASES
from model import gradient, spice

G = CASES / "gradient"


def standin_env(tmp_path, positions="positions.csv"):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    env = {"SIGNOFF_HEADER": str(G / "header.spice"), "SIGNOFF_NETLIST": str(G / "cell.spice"),
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "25", "SIGNOFF_VDD": "3.3",
           "SIGNOFF_CORNER": "typical"}
    return env, (G / positions).read_text()


# The stand-in: A (0.5 uA, k = 0.1/K of its own dtemp) at (0, 0), the B pair (0.5 uA each, k = 0)
# at (60, 30) and (90, 0); all three carry current in proportion to T. Centroid (50, 10) um.
# Reading shift per K/mm = (T/K) * i0_A * k * (x_A - x_c) * 1e-3 / (sum of i0) at 298.15 K:
GX = 298.15 * 0.5 * 0.1 * (0 - 50) * 1e-3 / 1.5          # -0.49692 C per K/mm
GY = 298.15 * 0.5 * 0.1 * (0 - 10) * 1e-3 / 1.5          # -0.09938 C per K/mm


@pytest.mark.parametrize("positions, sign", [("positions.csv", 1), ("positions_mirrored.csv", -1)])
def test_standin_known_answer_both_signs(tmp_path, positions, sign):
    env, text = standin_env(tmp_path, positions)
    out = gradient.run(env, tmp_path, text)
    assert out["gradient_x_c_per_k_mm"] == pytest.approx(sign * GX, rel=1e-4)
    assert out["gradient_y_c_per_k_mm"] == pytest.approx(sign * GY, rel=1e-4)
    assert out["gradient_c_per_k_mm"] == pytest.approx(abs(GX), rel=1e-4)
    # a uniform rise of A alone (one third of the current, 0.1/K) against T/298.15 for all
    assert out["npn_uniform_pct_per_k"] == pytest.approx(100 * 0.1 / 3, rel=1e-4)
    assert out["sens_pct_per_k"] == pytest.approx(100 / 298.15, rel=1e-4)
    assert out["npn_units"] == 3
    assert (out["span_x_um"], out["span_y_um"]) == (90, 30)


def test_dtemp_from_centroid_on_each_unit():
    units = gradient.read_positions((G / "positions.csv").read_text())
    text, (xc, yc) = gradient.with_dtemp((G / "cell.spice").read_text(), units)
    assert (xc, yc) == (50, 10)
    lines = {l.split()[0]: l for l in text.splitlines() if l.startswith("X")}
    assert lines["XA"].endswith("dtemp={gx*-0.05+gy*-0.01+gu}")
    # parallel units take the drawn positions of their group, one each
    b = sorted(lines[n].split("dtemp=")[1] for n in ("XB1", "XB2"))
    assert b == ["{gx*0.01+gy*0.02+gu}", "{gx*0.04+gy*-0.01+gu}"]


def test_larger_magnitude_in_both_orders():
    base = {"base": 1.5e-6, "up": 1.5e-6, "um": 1.5e-6, "tp": 1.5025e-6, "tm": 1.4975e-6}
    # sens 5 nA/K; x: -1 nA over 2*G_PROBE K/mm -> -0.01 C per K/mm; y: +3 nA -> +0.03
    it = dict(base, xp=1.5e-6 - 0.5e-9, xm=1.5e-6 + 0.5e-9, yp=1.5e-6 + 1.5e-9, ym=1.5e-6 - 1.5e-9)
    f = gradient.figures_from(it)
    assert f["gradient_x_c_per_k_mm"] == pytest.approx(-0.01, rel=1e-9)
    assert f["gradient_y_c_per_k_mm"] == pytest.approx(0.03, rel=1e-9)
    assert f["gradient_c_per_k_mm"] == pytest.approx(0.03, rel=1e-9)
    swapped = dict(base, xp=it["yp"], xm=it["ym"], yp=it["xp"], ym=it["xm"])
    assert gradient.figures_from(swapped)["gradient_c_per_k_mm"] == pytest.approx(0.03, rel=1e-9)


@pytest.mark.parametrize("case", ["positions_one_missing.csv", "positions_extra.csv"])
def test_unit_and_position_must_pair(case):
    units = gradient.read_positions((G / case).read_text())
    with pytest.raises(ValueError, match="do not match"):
        gradient.with_dtemp((G / "cell.spice").read_text(), units)


@pytest.mark.parametrize("case", ["positions_garbled.csv", "positions_short.csv", "positions_twice.csv",
                                  "positions_header.csv", "positions_empty.csv"])
def test_garbled_positions_fail(case):
    with pytest.raises(ValueError):
        gradient.read_positions((G / case).read_text())


def test_netlist_without_cell_or_npn_fails():
    units = gradient.read_positions((G / "positions.csv").read_text())
    with pytest.raises(ValueError, match="no complete"):
        gradient.with_dtemp("* nothing\n.subckt other a b\n.ends\n", units)
    with pytest.raises(ValueError, match="no npn13G2"):
        gradient.with_dtemp(".subckt erita_ptat VP VN VSS\nR1 VP VN 1k\n.ends\n", units)
    cell = (G / "cell.spice").read_text().replace("k=0.1", "k=0.1 dtemp=1")
    with pytest.raises(ValueError, match="already sets dtemp"):
        gradient.with_dtemp(cell, units)


@pytest.mark.parametrize("key, value", [("xp", math.nan), ("tm", None), ("base", -1e-6), ("tp", 1.4e-6)])
def test_bad_currents_fail(key, value):
    it = {"base": 1.5e-6, "xp": 1.5e-6, "xm": 1.5e-6, "yp": 1.5e-6, "ym": 1.5e-6, "up": 1.5e-6,
          "um": 1.5e-6, "tp": 1.5025e-6, "tm": 1.4975e-6}
    if value is None:
        del it[key]
    else:
        it[key] = value
    with pytest.raises(ValueError):
        gradient.figures_from(it)


def test_cell_off_state_fails(tmp_path):
    env, text = standin_env(tmp_path)
    cell = tmp_path / "cell_off.spice"
    cell.write_text((G / "cell.spice").read_text().replace("i0=0.5u", "i0=0.05u"))
    env["SIGNOFF_NETLIST"] = str(cell)
    with pytest.raises(spice.SimError, match="not the wanted state"):
        gradient.run(env, tmp_path, text)


def test_missing_positions_or_env_fails(tmp_path, monkeypatch):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(k, raising=False)
    with pytest.raises(spice.SimError, match="not run by signoff"):
        gradient.main([str(G / "positions.csv")])
    env, _ = standin_env(tmp_path)
    for k, v in env.items():
        monkeypatch.setenv(k, v)
    with pytest.raises(OSError):
        gradient.main([str(tmp_path / "no_such.csv")])
    with pytest.raises(ValueError, match="usage"):
        gradient.main([])
