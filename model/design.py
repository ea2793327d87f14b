"""Nominal design values of the modulator (architecture, "Principle and nominal numbers").

These are the values the netlists use; the model reads the simulated ones where it can.
"""
T_CLK = 500e-9          # s, 2 MHz modulator clock
VREF = 1.2              # V, reference from the bench (behind 1 kohm)
VCM = VREF / 3.0        # V, ratiometric divider in erita_bias (DR-2)
C_REF = 0.96e-12        # F, DAC1: Q_ref = C_ref*(VREF+VCM) = 1.536 pC
C_INT1 = 3.2e-12        # F, >= 3*C_ref so one '1' moves V1 by < 0.5 V (DR-1)
C_S2 = 0.5e-12          # F, V1 into the second integrator (V1 against VCM, phase 2)
C_DAC2 = 0.47e-12       # F, DAC2, fires on D-bar and takes charge (DR-1)
C_H = 0.12e-12          # F, fixed branch that centres V1 over mu = 0.25..0.85
C_INT2 = 2.0e-12        # F
C_PRE1 = 2.0e-12        # F, reset preset into X1: V1 from VCM to about 1.0-1.3 V
C_PRE2 = 1.0e-12        # F, reset preset into X2: V2 from VCM to about 1.5 V
OSR = 128               # sinc2 decimation N: a code every 64 us, 2N = 256 bits
SETTLE_CLOCKS = 10      # clocks after RST's first clock before counting: with the presets the
                        # loop model settles within 9 clocks over mu = 0.25..0.9 and presets
                        # +-5 % (model/loop.py); fast, 125 C on transistors: 5 (modulator run)
COUNTED_CLOCKS = 2 * OSR
T_CLK_START = 0.5e-6    # s, CLK starts (the clocked decks start from the power-up state, R-16)
T_RST = 1.5e-6          # s, RST falls on CLK's third rising edge
NF = 1.018              # npn13G2 ideality at 25 C (architecture)
LN8 = 2.0794415416798357
K_B = 1.380649e-23
Q_E = 1.602176634e-19
