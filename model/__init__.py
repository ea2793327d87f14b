"""Erita's numpy model and the measurement code that its command benches run.

The model starts as the charge-balance equation of the modulator,
    mu = I_T * T_clk / Q_ref,     Q_ref = C_ref * (VREF + VCM),
with I_T and Q_ref simulated at the corner (architecture, "Principle and nominal numbers").
"""
