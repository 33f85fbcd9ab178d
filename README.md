# tally

tally is an analog thermal-history monitor for the controller chip of a
wearable insulin patch, on SKY130 at 1.62 to 1.98 V and 0 to 70 C. A
subthreshold MOS translinear loop makes a current that follows the Arrhenius
law, I_OUT = I_REF exp(-dEa/kT). A current-starved ring oscillator turns
I_OUT into pulses, and a second ring of the same design on a 5 nA reference
sets the counting window (64 of its cycles). Each ring stage's sense
inverter is limited from a reference line, so the IP draws under 3 uW. The logic counts the pulses of
every window, so the controller can judge how far the drug has aged from its
real temperature history instead of from a fixed expiry date. Two pins set
dEa to 50, 100, 150 or 200 meV, and five trim pins remove the part's offset
of dEa, found from the window count at one known temperature. The logic
raises each window count to the power 1, 2 or 4 and adds it to a 96-bit
saturating accumulator, so the 200 meV setting also serves a drug with an
activation energy near 800 meV. The controller's pins pass through the kit's
isolation cells, so that while ISO is high the controller's domain can power
down without costing a window, a count or a setting.
The datasheet is doc/datasheet.rst.

```
 VREF ──► dea_string ──VG1,VG2──► tl_core ──I_OUT──► ring (signal) ──FSIG───┐
          (res_high_po, 4:1 mux,  │ (pair, pfet mirrors,                    ├─► tally_logic ─► COUNT, COUNT_VALID
           32:1 trim mux)         │  translinear loop)                      │   (window, Gray count,      ACC, ACC_OVF
             ▲            IREF ───┘                                         │    power of n, accumulator)
             │            IWIN ──────────────────────► ring (window) ──FWIN─┘          ▲
             │ SEL, TRIM held                                        RST_N, WLEN, NPOW │ held
             └─────────────────── tally_iso (isolation cells) ─────────────────────────┘
                                          ▲
                    ISO, RST_N, SEL[1:0], TRIM[4:0], WLEN[1:0], NPOW[1:0]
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
1.98 V, 70 C, low passives), from one `bash .ci/run` on a clean clone, which
runs `signoff run signoff/tally.toml` and `signoff run signoff/tl_core.toml`.
The View column says what was simulated. "Extracted" means the translinear
core on its drawn layout (capacitance only), with the string and the rings
on their schematics with estimated wire loads. "Schematic" means every block
on its schematic, "model" the Verilog-A model with parameters from block runs
at the same corner, and "RTL" and "routed" the logic.

| Row | Figure | Limit | Worst | At | View |
|---|---|---|---|---|---|
| 1 | ln(I_OUT) deviation from the line in 1/kT, 200 meV, core alone | at most 0.05 | 0.0039 (0.0037 to 0.0039) | ff_hot | extracted |
| 1 | the same with the string and the ring's bias as load | at most 0.05 | 0.0038 | ff_hot | extracted |
| 2 | apparent dEa, 200 meV, before trim | 170 to 230 meV | 199.3 meV (199.3 to 199.8) | ff_hot | extracted |
| 3 | mismatch sigma/mean of dEa, 30 samples | at most 3% | 0.57% | tt | extracted |
| 3 | the same on the schematic core | at most 3% | 0.60% | tt | schematic |
| 4 | f/I deviation from its mean, 30 pA (200 pA at 70 C) to 100 nA | at most 8% | 0.75% (0.54 to 0.75) | ff_hot | schematic |
| ring, own | the same, with the current-limited sense stage | at most 2% | 0.75% (0.54 to 0.75) | ff_hot | schematic |
| ring K | f/I at 70 C over f/I at 0 C at 5 nA, minus 1 | -0.2 to 0.2% | +0.16% (-0.07 to +0.16) | ss_cold | schematic |
| 5 | window count ratio 70 C / 0 C, 100 meV | 2.0 to 2.8 | 2.33 (2.33 to 2.37) | ff_hot | extracted |
| 5 | window count at 0 C, 100 meV | at least 40 | 93 | ss_cold | extracted |
| 5 | the same two rows at tt alone | as above | 2.35 and 96 | tt | extracted |
| 6 | supply power, 50 meV, analog blocks and buffers | at most 15 uW | 2.85 uW | tt | extracted |
| power, own | the same, row of the project's own | at most 3 uW | 2.85 uW | tt | extracted |
| power, printed | the same at each corner's own supply and temperature | none | 4.25 uW (2.30 to 4.25) | ff_hot | extracted |
| stability | I_OUT overshoot after a 5% step of I_REF | at most 10% | 3.7% (1.6 to 3.7) | ss_cold | extracted |
| start-up | settling of I_OUT from the supply ramp, 200 meV | at most 1 window | 0.49 window | ss_cold | extracted |
| model | model against transistor ring periods, count ratio of row 5 at the fit's temperatures | at most 5% | 0.10% (0.03 to 0.10) | ss_cold | model, extracted |
| model counts | model against the transistor period ratio, 64-cycle counts at the fit's temperatures (0 and 70 C, 100 meV) | at most 2% | 0.38% (0.35 to 0.38) | ff_hot | model, extracted |
| model counts, 4096 | the same, 4096-cycle counts at the fit's temperatures (25 and 50 C, 200 meV) | at most 2% | 0.45% (0.25 to 0.45) | ff_hot | model, extracted |
| model, out of sample | the same, 64-cycle counts at 10, 40 and 60 C, 100 meV, outside the fit and its block runs | at most 2% | 0.28% (0.25 to 0.28) | ff_hot | model, extracted |
| model ring, out of sample | model's K(T) I against the signal ring alone at 40 nA and 40 C | at most 2% | 0.15% (0.004 to 0.15) | ff_hot | model, schematic |
| model, stretch | apparent dEa of the power-of-4 mode, 200 meV, 4096-cycle windows | 720 to 880 meV | 796.2 meV (796.2 to 802.5) | ff_hot | model |
| logic | failed checks of the logic bench around the model's rates, with the isolation cells' models | 0 | 0 of 2288 | | RTL |
| logic | unknown outputs after reset in Icarus | 0 | 0 | | RTL |
| flow | routing and DRC violations, sky130hd | 0 | 0 | | routed |
| flow | worst slack, slow and fast corners, 5% derate | at least 0 | 0.156 and 0.123 ns | | routed |
| flow | isolation cells placed, one inverter on every latch enable | 13 | 13 | | routed |
| chatter | extra ring output edges with 1 mV of supply ripple, 79 pA | 0 | 0 | every corner | schematic |
| ring edges | extra or missing ring output edges at 30 and 100 pA, 0 C, 30 mismatch samples | 0 | 0 in every sample | tt | schematic |
| string | current drawn from VREF, worst setting | at most 1 uA | 0.855 uA | ff_hot | schematic |
| trim | apparent dEa of the count from 0 to 70 C after the trim at the corner's temperature, error against 200 meV | at most 0.5% | 0.20% (0.05 to 0.20) | ff_hot | extracted |
| trim, samples | the same in each of 30 mismatch samples | at most 0.5% | 0.72%, missed (3 of 30 over) | tt | extracted |
| trim, mismatch | sigma/mean of the trimmed dEa, 30 samples | at most 0.25% | 0.286% (0.774% untrimmed), missed | tt | extracted |
| accumulator | ACC against the first valid COUNT, power 1, 0 and 70 C | 0 | 0 | every corner | extracted |
| retention | first strobe after a controller power-down against an undisturbed run | at most 1 FWIN cycle | 0 | every corner | isolation cells on transistors, RTL |
| retention | COUNT and ACC readings at that strobe that differ | 0 | 0 | every corner | isolation cells on transistors, RTL |
| retention | held setting bits that changed | 0 | 0 | every corner | isolation cells on transistors |
| retention | rise of the isolation cells' supply current, every pin at mid-rail | at most 10 nA | 0.24 nA | ff_hot | isolation cells on transistors |

The figures are from the whole CI run of tally design notes, section 12.2,
on a 2.0 GHz machine, where signoff/tl_core.toml ended in SIGNOFF PASS and
signoff/tally.toml in SIGNOFF OPEN, with its two missed trim rows listed in
signoff/pending. The schematic row 3 figure is from `signoff sim signoff/tally.toml arrhenius
--corner tt --schematic`. A 200-sample mismatch run on the extracted core at
tt (`signoff sim signoff/tally.toml arrhenius --corner tt --samples 200`,
outside CI, before the trim tree was added to the string, which changed the
samples' random draws) gave 0.635%. The routed logic's power at the bench's clock rates
is estimated at 0.135 uW (flow bench, tt Liberty). The planted faults are
caught: MF's gate on X moves dEa to 220.9 to 241.5 meV, the 200 meV mux
input wired to the 150 meV tap moves it to about 150 meV (and the model's
dEa' from 199.6 to 149.8 meV), the trim pins listed in reverse order leave a
trimmed error of 2.7% at tt, the sense stages' limit device drawn ten times
wide raises the power to 4.00 uW at tt, an accumulator that wraps fails the logic
bench, the reset isolation cell's SLEEP tied to VSS delays the first strobe after a
controller power-down by 25 to 26 FWIN cycles, and MB's source strapped to
VSS in the layout fails LVS. The block
benches at the crossings of the ranges (ss, 0 C, 1.62 V with low passives,
and ff, 70 C, 1.62 V with high passives) meet every row, as recorded in
doc/crossings.rst from `make crossings`. signoff/pending lists five open items, each with its reason and best
figure, none of them a row of the specification: the two trim rows over
mismatch samples (trim_error_samples and trim_mismatch, missed since the
trim bench's two rings draw their mismatch independently, as on one part;
the trim at one temperature cannot remove the part of the rings' K ratio
that does not follow 1/kT), system_isolation (the
whole-circuit system bench drives the string and the logic without the
isolation cells on transistors, because they would make its longest run 1.6
times slower; the retention bench holds them), ci_slow_machine (the longest
bench run, the system bench at ff_hot, took 1388 s in that run, past half of
signoff's 30-minute limit, against an aim of about 12 minutes, and in a later
run on the same sources, with the machine about a third slower, it passed
the limit and that run failed) and model_ring_mismatch (the model gives
both rings one K(T), so in mismatch samples its absolute counts differ from
the transistors' by up to 9%; a K of each ring is not built).

## Drawn core

The translinear core is drawn by layout/tl_core.py from the kit's layers.
The sixteen fingers of MA, MB, MC and MD form one common-centroid row with
dummies at both ends, the input pair is interdigitated (ABBA) between
dummies, and the eight pfet mirror fingers form one common-centroid row in an
n-well ring. A substrate ring surrounds the nfets and C_X is a 10 um by
10 um MIM capacitor. The cell is 76.2 um by 51.4 um, 3913 um2 by signoff's
LVS, with zero errors in the kit's KLayout deck and in Magic's full rules.

![tl_core layout, drawn by layout/tl_core.py](doc/tl_core_layout.png)

## Use

```
make                # co-simulation library, the core's GDS and the compiled model
make demo           # block runs at tt, fitted model and a 3-day storage history on the model (about 1 minute)
make demo-circuit   # whole circuit at tt: window counts at 0 and 70 C, with progress (about 5 minutes)
make test           # unit tests, then signoff run on each configuration in signoff/
make crossings      # block benches at the crossings of the ranges, outside CI
make model-history  # storage history on the model, outside CI (doc/model_records.rst)
make plots          # datasheet curves from the last signoff run of signoff/tally.toml
```

`make` builds the co-simulation library of the logic (Verilator through
ngspice's vlnggen), draws the translinear core with layout/tl_core.py
(KLayout's Python module, from $PYTHON_EXE) into build/gds/tl_core.gds, and
compiles model/tally.va with OpenVAF into build/model/tally.osdi. The flow
bench (flow/run.sh) runs the logic through OpenROAD-flow-scripts in
$FLOW_HOME in its own run folder.
`make test` needs the sign-off tool `signoff`, which the project does not
provide. Only a run that ends in SIGNOFF PASS is signed off. A run that ends
in SIGNOFF OPEN has every failing item listed in signoff/pending, which CI
prints.
`signoff run signoff/tl_core.toml --release` ended in SIGNOFF PASS on a
clean clone of an earlier state (datasheet, section 12). signoff/tally.toml
cannot pass its release bars while rows of it stand open in signoff/pending.

## Contents

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block: dea_string, tl_core, ring (ports IBIAS, LIM, OUT, VDD, VSS, where LIM limits its sense stages), ring_limit (the window ring's limit line from IWIN), the top level tally_analog, and tally_iso, the transistor view of the isolation cells |
| layout/ | tl_core.py, the klayout.db script that draws the core |
| rtl/ | tally_digital, the digital top in SystemVerilog, with tally_iso (the kit's isolation cells) and tally_logic (the counting logic) |
| model/ | tally.va, the Verilog-A model, and its make fragment |
| flow/ | the OpenROAD flow script of the digital top, its design configuration and constraints |
| benches/ | ngspice testbenches, the logic testbenches (benches/logic) and the co-simulation wrapper |
| measure/ | measurement scripts that the benches run after ngspice, and the model bench |
| tests/ | unit tests, planted faults and test cases |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| crossings/ | the sign-off configuration with the two crossing corners |
| doc/ | datasheet with its curves and their script (plots.py), model records, design review record, design notes, results at the crossings |

## Requirements

ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, OpenVAF,
Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, Magic, Netgen,
KLayout with its Python module, the sky130A PDK under PDK_ROOT,
`signoff`, and Python 3 with numpy, scipy, matplotlib and pytest
(requirements.txt). .ci/run installs the Python packages.
