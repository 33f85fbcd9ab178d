====================
tally design notes
====================

Each design failure met while building the IP is kept here with its cause
and its fix. Figures name the run that showed them.

1. Translinear core
===================

1.1 Setting string fitted to the slope
--------------------------------------

With the string's first step at 0.078 VREF (70.2 mV, the plan's value for a
slope factor near 1.4), the typical arrhenius run read 189.7 meV at the
200 meV setting (scratch run of the arrhenius deck at tt with a diode load).
The pair's slope factor at a common source near 0.2 V is about 1.47, so the
step was short. The step was fitted once to 0.08223 VREF, after which the
same run read 199.7 meV at tt, 199.9 meV at ss and 199.5 meV at ff. No
per-corner value is used.

1.2 Operating point of the arrhenius bench with the ring as load
----------------------------------------------------------------

Loaded by the whole signal ring, the operating point at 200 meV and 0 C
failed to converge in some mismatch samples (11 of 30 at tt, `signoff sim
signoff/tally.toml arrhenius --corner tt`). ngspice then fell back to a
transient operating point, which left the 20 pA branch unsettled and gave a
negative I_OUT. The cause is the ring, whose odd loop has only a metastable
DC solution, and its output latch, which has three. The core alone converged
in every case.
