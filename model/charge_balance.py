"""The charge-balance equation of the first integrator.

Each clock the PTAT cell pours I_T*T_clk into the virtual ground X1, and each '1'
takes Q_ref = C_ref*(VREF + VCM) out of it (DAC1 precharges its bottom plate to VSS
and dumps at VCM, DR-2). In balance the density of ones is
    mu = I_T * T_clk / Q_ref.
"""
from . import design


def q_ref(c_ref, vref=design.VREF, vcm=design.VCM):
    """Charge one '1' takes from X1 (C)."""
    if c_ref <= 0 or vref <= 0 or vcm < 0:
        raise ValueError(f"q_ref needs C_ref > 0, VREF > 0, VCM >= 0; got {c_ref}, {vref}, {vcm}")
    return c_ref * (vref + vcm)


def density(i_t, q_ref_c, t_clk=design.T_CLK):
    """Density of ones mu = I_T*T_clk/Q_ref; I_T in A, Q_ref in C."""
    if q_ref_c <= 0 or t_clk <= 0:
        raise ValueError(f"density needs Q_ref > 0 and T_clk > 0; got {q_ref_c}, {t_clk}")
    if i_t < 0:
        raise ValueError(f"the cell current flows into X1: I_T must be >= 0, got {i_t}")
    return i_t * t_clk / q_ref_c


def ptat_design_current(temp_c, r_ohm, nf=design.NF):
    """I_T = 3*nf*(kT/q)*ln 8 / R: the cell's design equation (architecture)."""
    t_k = temp_c + 273.15
    return 3.0 * nf * design.K_B * t_k / design.Q_E * design.LN8 / r_ohm
