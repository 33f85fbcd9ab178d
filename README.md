# tally

tally is an analog thermal-history monitor for the controller chip of a
wearable insulin patch, on SKY130 at 1.62 to 1.98 V and 0 to 70 C. A
subthreshold MOS translinear loop makes a current that follows the Arrhenius
law, I_OUT = I_REF exp(-dEa/kT). A current-starved ring oscillator turns
I_OUT into pulses, and a second ring of the same design on a 5 nA reference
sets the counting window (64 of its cycles). The logic counts the pulses of
every window, so the controller can judge how far the drug has aged from its
real temperature history instead of from a fixed expiry date. Two pins set
dEa to 50, 100, 150 or 200 meV.

```
 VREF ──► dea_string ──VG1,VG2──► tl_core ──I_OUT──► ring (signal) ──FSIG──┐
 SEL[1:0] ─┘ (res_high_po, 4:1 mux)   │ (pair, pfet mirrors,               ├─► tally_logic ─► COUNT, COUNT_VALID
 IREF ────────────────────────────────┘  translinear loop)                 │   (window, Gray count)
 IWIN ──────────────────────────────────────────────► ring (window) ──FWIN─┘
```

The technique that sets this design apart is the op-amp-free translinear
multiplier-divider. The input pair turns the string's voltage difference into
a current ratio exp(-kappa dV/UT), and a loop of four weak-inversion nfets
with a shared source multiplies that ratio by I_REF. A source follower drives
the loop's feedback device, so the loop keeps its drain voltages at every
setting. Because both rings share one design and one die temperature, the
window count is 64 I_OUT / I_WIN and the oscillator constant cancels.

## Results

RESULTS_TABLE

## Use

```
make demo     # whole circuit at the typical corner: window counts at 0 and 70 C
make test     # unit tests, then signoff run on each configuration in signoff/
```

`make` builds the co-simulation library of the logic (Verilator through
ngspice's vlnggen). `make test` needs the sign-off tool `signoff`, which the
project does not provide. Only a run that ends in SIGNOFF PASS is signed off.
A run that ends in SIGNOFF OPEN has every failing item listed in
signoff/pending, which CI prints.

## Contents

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block: dea_string, tl_core, ring, and the top level tally_analog |
| rtl/ | tally_logic, the counting logic in SystemVerilog |
| benches/ | ngspice testbenches, one a figure group, and the co-simulation wrapper |
| measure/ | measurement scripts that the benches run after ngspice |
| tests/ | unit tests, the logic testbench, planted faults and test cases |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review record and design notes |

## Requirements

ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, the sky130A
PDK under PDK_ROOT, `signoff`, and Python 3 with numpy, scipy, matplotlib
and pytest (requirements.txt). .ci/run installs the Python packages.
