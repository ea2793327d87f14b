Design review: cases on the start-up checks and the reset
=========================================================

Cases found by reading the plan and the specification, checked against the benches and
circuits as built. Each case that held for the plan is entered here with what now covers it.

1. Start-up benches could pass a cell or bias that never starts
----------------------------------------------------------------

*Held for the plan.* ``ptat_startup`` and ``bias_startup`` compared the current at 21 us with
a "final" value that the plan did not define. Read as the end of the same transient, a
cell stuck in its zero-current state (only its start-up leg's few nA flowing) reads the
same at 21 us and at the end, and passes with an error near 0 %. The other cell benches use
DC solutions, and the whole-modulator runs start from a DC point that can find the wanted
state, so nothing else would catch it.

*Fixed in the benches.* ``final`` is the intended operating current at that corner and
temperature from a separate DC run, itself checked against the design value: for the cell
I_T(T) = 3 nf (kT/q) ln 8 / R(T), with R(T) measured on a replica rppd in the same deck; for
the bias the constant-gm value from replicas of its devices. A DC point more than 10 %
(cell) or 25 % (bias) from the design value prints ``err_pct = 100``, which fails the row.
The planted fault ``tests/faults/ptat_startup_leg_open.patch`` (the start-up leg cut) is a
[[fault]] of ``signoff/erita.toml`` and must fail ``ptat_startup``.

2. No minimum RST time: the first valid code can be about 13 C too cold
---------------------------------------------------------------------

*Held for the plan.* RST had no specified length; the benches release it 2 us after a
settled DC point. After a real power-up the cell may need up to 20 us to start; bits taken
while it carries almost no current are weighted into the first sinc2 code after reset
(36 such bits weigh 666 of 16384 at N = 128, 0.02 in density, about 13 C), and ``valid``
would still be high. A long clock gap does the same: the cell current rails V1, lifts X1
until the cell collapses, and the restart happens under the counted span.

*Not built yet: the rule is in the description, the check is pending.* The datasheet's Reset
section now requires RST asserted for at least 25 us after VDD, VDDD, VREF and CLK are valid,
and again for 25 us after any clock gap or TM change. The check (the
first valid code after a 1 us supply ramp, and after a long clock gap, against the settled
code) needs the decimator, which is not built: it stands in ``signoff/pending`` as
``reset_first_code``.
