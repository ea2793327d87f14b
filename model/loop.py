"""Bit-by-bit model of the second-order charge-balance loop (architecture, DR-1).

Per clock n, with D[n] = (V2 > VREF) decided at the start of phase 1:
  V1 <- V1 - (I_T*T_clk - D*Q_ref)/C_int1                          cell in, DAC1 out of X1
  V2 <- V2 - C_s2*(V1 - VCM)/C_int2                                C_s2: V1 on phase 2
           + (1 - D)*C_dac2*(VREF + VCM)/C_int2                   DAC2 on D-bar, takes charge
           + C_h*(VREF + VCM)/C_int2                              fixed branch centring V1
Ideal integrators and switches: it gives the density and the swings of V1 and V2.
"""
import numpy as np

from . import design


def run(mu, clocks=4000, v1_0=1.5, v2_0=design.VREF, c=None):
    """Simulate the loop at density mu; returns bits and the V1, V2 sequences."""
    if not 0.0 <= mu <= 1.0:
        raise ValueError(f"density must lie in 0..1, got {mu}")
    c = dict(c_ref=design.C_REF, c_int1=design.C_INT1, c_s2=design.C_S2,
             c_dac2=design.C_DAC2, c_h=design.C_H, c_int2=design.C_INT2, **(c or {}))
    vref, vcm = design.VREF, design.VCM
    q_ref = c["c_ref"] * (vref + vcm)
    q_cell = mu * q_ref                        # I_T*T_clk
    v1, v2 = v1_0, v2_0
    bits = np.zeros(clocks, dtype=int)
    v1s = np.zeros(clocks)
    v2s = np.zeros(clocks)
    for n in range(clocks):
        d = 1 if v2 > vref else 0
        v1 = v1 - (q_cell - d * q_ref) / c["c_int1"]
        v2 = (v2 - c["c_s2"] * (v1 - vcm) / c["c_int2"]
              + (1 - d) * c["c_dac2"] * (vref + vcm) / c["c_int2"]
              + c["c_h"] * (vref + vcm) / c["c_int2"])
        bits[n], v1s[n], v2s[n] = d, v1, v2
    return bits, v1s, v2s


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
    for r in swings():
        print("mu = {mu:.2f}  density = {density:.4f}  V1 {v1_min:.3f}..{v1_max:.3f} (mean {v1_mean:.3f})"
              "  V2 {v2_min:.3f}..{v2_max:.3f} (mean {v2_mean:.3f})".format(**r))
