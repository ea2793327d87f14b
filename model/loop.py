"""Bit-by-bit model of the second-order charge-balance loop (architecture, DR-1).

Per clock n, with D[n] = (V2 > VREF) decided at the start of phase 1:
  V1 <- V1 - (I_T*T_clk - D*Q_ref)/C_int1                          cell in, DAC1 out of X1
  V2 <- V2 - C_s2*(V1 - VCM)/C_int2                                C_s2: V1 on phase 2
           + (1 - D)*C_dac2*(VREF + VCM)/C_int2                   DAC2 on D-bar, takes charge
           + C_h*(VREF + VCM)/C_int2                              fixed branch centring V1
Ideal integrators and switches: it gives the density and the swings of V1 and V2.

After RST (R-13): both integrators start at VCM, the first decision is 0 (the register is
cleared), and in that first clock the preset branches add C_p1 (VREF + VCM)/C_int1 to V1 and
C_p2 (VREF + VCM)/C_int2 to V2 (erita_top). reset_settling counts the clocks until every later
V1 and V2 lies within its steady range widened by tol, the worst over a range of densities.
"""
import numpy as np

from . import design


def run(mu, clocks=4000, v1_0=1.5, v2_0=design.VREF, c=None, preset=None):
    """Simulate the loop at density mu; returns bits and the V1, V2 sequences. With
    preset = (C_p1, C_p2) the run starts as after RST: V1 = V2 = VCM, the first bit 0 and the
    preset charges added in that first clock."""
    if not 0.0 <= mu <= 1.0:
        raise ValueError(f"density must lie in 0..1, got {mu}")
    c = dict(c_ref=design.C_REF, c_int1=design.C_INT1, c_s2=design.C_S2,
             c_dac2=design.C_DAC2, c_h=design.C_H, c_int2=design.C_INT2, **(c or {}))
    vref, vcm = design.VREF, design.VCM
    q_ref = c["c_ref"] * (vref + vcm)
    q_cell = mu * q_ref                        # I_T*T_clk
    v1, v2 = v1_0, v2_0
    p1 = p2 = 0.0
    if preset is not None:
        v1 = v2 = vcm
        p1, p2 = (cp * (vref + vcm) for cp in preset)
    bits = np.zeros(clocks, dtype=int)
    v1s = np.zeros(clocks)
    v2s = np.zeros(clocks)
    for n in range(clocks):
        d = 0 if (preset is not None and n == 0) else (1 if v2 > vref else 0)
        v1 = v1 - (q_cell - d * q_ref) / c["c_int1"] + (p1 / c["c_int1"] if n == 0 else 0.0)
        v2 = (v2 - c["c_s2"] * (v1 - vcm) / c["c_int2"]
              + (1 - d) * c["c_dac2"] * (vref + vcm) / c["c_int2"]
              + c["c_h"] * (vref + vcm) / c["c_int2"]
              + (p2 / c["c_int2"] if n == 0 else 0.0))
        bits[n], v1s[n], v2s[n] = d, v1, v2
    return bits, v1s, v2s


def settle_clock(v1, v2, steady_from, tol):
    """The first clock from which every V1 and V2 lies within its range over clocks
    steady_from on, widened by tol on each side."""
    v1, v2 = np.asarray(v1, dtype=float), np.asarray(v2, dtype=float)
    if not 0 < steady_from < v1.size or v1.shape != v2.shape:
        raise ValueError("the steady clocks must lie inside the run")
    out = np.zeros(v1.size, dtype=bool)
    for v in (v1, v2):
        out |= (v < v[steady_from:].min() - tol) | (v > v[steady_from:].max() + tol)
    bad = np.nonzero(out)[0]
    return int(bad[-1] + 1) if bad.size else 0


def reset_settling(c_p1, c_p2, mus=np.arange(0.25, 0.9001, 0.01), tol=0.02, clocks=3000,
                   steady_from=500):
    """Worst settle_clock after RST over the densities mus, with the presets C_p1 into X1 and
    C_p2 into X2, and V1's lowest value over the clocks before it (OTA1's output floor)."""
    worst, v1_low = 0, np.inf
    for mu in mus:
        _, v1, v2 = run(mu, clocks, preset=(c_p1, c_p2))
        k = settle_clock(v1, v2, steady_from, tol)
        worst = max(worst, k)
        v1_low = min(v1_low, v1[:max(k, 1)].min())
    return worst, float(v1_low)


def swings(mus=(0.25, 0.4, 0.55, 0.7, 0.85), clocks=4000, skip=500):
    """Mean and extremes of V1 and V2 (V) and the density, for each mu."""
    rows = []
    for mu in mus:
        bits, v1, v2 = run(mu, clocks)
        rows.append(dict(mu=mu, density=bits[skip:].mean(), v1_min=v1[skip:].min(),
                         v1_mean=v1[skip:].mean(), v1_max=v1[skip:].max(),
                         v2_min=v2[skip:].min(), v2_mean=v2[skip:].mean(),
                         v2_max=v2[skip:].max()))
    return rows


if __name__ == "__main__":
    print("model: second-order loop, ideal integrators (V)")
    for cp in ((0.0, 0.0), (design.C_PRE1, 0.0), (design.C_PRE1, design.C_PRE2)):
        k, low = reset_settling(*cp)
        print(f"after RST, presets {cp[0] * 1e12:.1f} / {cp[1] * 1e12:.1f} pF: V1 and V2 within 20 mV"
              f" of their steady ranges after {k} clocks (mu = 0.25..0.90), V1 down to {low:.2f} V")
    for scale in (0.95, 1.05):
        k, _ = reset_settling(design.C_PRE1 * scale, design.C_PRE2 * scale)
        print(f"  both presets x{scale:.2f}: {k} clocks")
    for r in swings():
        print("mu = {mu:.2f}  density = {density:.4f}  V1 {v1_min:.3f}..{v1_max:.3f} (mean {v1_mean:.3f})"
              "  V2 {v2_min:.3f}..{v2_max:.3f} (mean {v2_mean:.3f})".format(**r))
