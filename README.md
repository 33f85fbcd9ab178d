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

The table below gives the worst figure of each row over the corners tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high passives) and ff_hot (ff,
1.98 V, 70 C, low passives), from `signoff run signoff/tally.toml`. Every
figure is from the schematic with estimated wire loads. The core is not
drawn yet, so row 1 is not yet shown on an extracted layout.

| Row | Figure | Limit | Worst | At |
|---|---|---|---|---|
| 1 | ln(I_OUT) deviation from the line in 1/kT, 200 meV | at most 0.05 | 0.0037 | ff_hot |
| 2 | apparent dEa, 200 meV, before trim | 170 to 230 meV | 199.4 meV (199.4 to 199.8) | ff_hot |
| 3 | mismatch sigma of dEa, 30 samples | at most 3% | 0.67% | tt |
| 4 | f/I deviation from its mean, 30 pA (200 pA at 70 C) to 100 nA | at most 8% | 1.19% | tt |
| 5 | window count ratio 70 C / 0 C, 100 meV | 2.0 to 2.8 | 2.32 (2.32 to 2.38) | ff_hot |
| 5 | window count at 0 C, 100 meV | at least 40 | 93 | ss_cold |
| 5 | the same two rows at tt alone | as above | 2.36 and 96 | tt |
| 6 | supply power, 50 meV, analog blocks and buffers | at most 15 uW | 6.61 uW | tt |
| stability | I_OUT overshoot after a 5% step of I_REF | at most 10% | 3.0% | tt |
| start-up | settling of I_OUT from the supply ramp, 200 meV | at most 1 window | 0.46 window | ss_cold |
| chatter | extra ring output edges with 1 mV of supply ripple, 79 pA | 0 | 0 | every corner |

The Verilog-A model, its agreement with the transistors, the power-of-4
mode, the logic's bench around the model and its OpenROAD flow are not built
yet. They stand in signoff/pending with the drawn core and its planted
faults, so a whole run ends in SIGNOFF OPEN.

## Use

```
make demo     # whole circuit at tt: window counts at 0 and 70 C (about 12 minutes)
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
