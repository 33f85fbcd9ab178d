* ============================================================================
* ring.spice  current-starved ring oscillator with hysteretic stages
* ============================================================================

.subckt ring IBIAS LIM OUT VDD VSS

* ----------------------------------------------------------------------------
* Bias mirrors
* ----------------------------------------------------------------------------
XBIAS IBIAS NB NC VDD VSS ring_bias

* ----------------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------------
* Each stage starves both edges of its node N from the mirrors and charges
* C_P. The sense inverter's pull-down is limited from LIM, a gate line at
* the current density of the core's reference line, so it trips at a level
* that does not depend on IBIAS and its crowbar current is bounded.
* C_P of the first stage returns to VDD, so N1 powers up high while N2 and N3
* power up low. With every plate on VSS, all three nodes rise together to the
* sense level and the ring idles there for about two periods before it starts.
XST1 D3 N1 S1 D1 IBIAS NB NC LIM VDD VDD VSS ring_stage
XST2 D1 N2 S2 D2 IBIAS NB NC LIM VSS VDD VSS ring_stage
XST3 D2 N3 S3 D3 IBIAS NB NC LIM VSS VDD VSS ring_stage

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
* The stage hysteresis lets D1 cross once each way a cycle, so D1 is buffered
* directly. A set-reset latch fed from slow drive outputs could stand half set
* with its output at the buffer's threshold.
XBUF D1   VSS  VSS VDD VDD OUT  sky130_fd_sc_hd__buf_2

* Wire load (estimate)
CWB   D1    VSS 2f

.ends ring

* ============================================================================
* Bias mirror masters, also the load that the core's output sees in DC
* ============================================================================
.subckt ring_bias IBIAS NB NC VDD VSS

* Long L keeps the pfet legs within 1% from 30 pA to 100 nA against their
* drain swing. The nfet mirror is cascoded, because an nfet_01v8 in weak
* inversion gains about 13% of current per volt of drain voltage at any length.
* The cascode's L sets K's temperature drift (see the stage's leg). The
* limited sense stage trips some 160 mV higher at 70 C than at 0 C, so a
* mismatch between a stage's pull-up and pull-down legs turns into a drift
* of K. The nfet master and legs are drawn at 32 um2 (W = 8, L = 4) to hold
* that drift's spread between the two rings under the trim's budget.
XMPD IBIAS IBIAS VDD   VDD  sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPN NC    IBIAS VDD   VDD  sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC NC    NC    NB    VSS  sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND NB    NB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Wire loads (estimates)
CWPB  IBIAS VSS 10f
CWNB  NB    VSS 5f
CWNC  NC    VSS 5f

.ends ring_bias

* ============================================================================
* One starved stage with its sense and drive inverters
* ============================================================================
.subckt ring_stage IN N S D PB NB NC LIM CB VDD VSS

* Pull-up leg and switch
XMP  PU    PB    VDD   VDD  sky130_fd_pr__pfet_01v8 W=2    L=8    nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
XSP  N     IN    PU    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Pull-down leg and switch; L = 1 holds the off leak under 1 pA at ff, 70 C.
* While the switch is off, the cascode's channel charges to NC, and it gives
* that charge back to N when the switch closes, a step of some 30 mV that
* shrinks as NC falls with temperature. L = 0.5 sizes the step so that it
* cancels the drift of the limited sense stage's trip level, holding K within
* 0.2% from 0 to 70 C (L = 1 gave -0.26% at tt).
XSN  N     IN    PC    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC PC    NC    PD    VSS  sky130_fd_pr__nfet_01v8 W=4    L=0.5  nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XMN  PD    NB    VSS   VSS  sky130_fd_pr__nfet_01v8 W=8    L=4    nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58

* C_P, 18 um x 18 um
XCP  N     CB    sky130_fd_pr__cap_mim_m3_1 W=18 L=18

* Sense inverter with its pull-down limited from LIM (W/L = 4.5 against the
* core's 20 squares at 500 nA, about 112 nA), which bounds its crowbar while
* N ramps through it. Its trip lies where the pfet passes the limit.
XSSN S     N     SL    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL  SL    LIM   VSS   VSS  sky130_fd_pr__nfet_01v8 W=9    L=2    nf=1 ad=2.61   as=2.61   pd=18.58 ps=18.58
XSSP S     N     VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Drive inverter
XSDN D     S     VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDP D     S     VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Positive feedback: once the sense inverter starts to trip, D kicks N about
* 50 mV onwards through C_F, so S and D snap in nanoseconds instead of
* lingering at mid-rail for microseconds at the lowest currents, and ripple
* or a mismatched threshold cannot make D cross twice. 3 um x 3 um (20 fF)
* is twice the smallest size that gave clean edges at every corner.
XCF  N     D     sky130_fd_pr__cap_mim_m3_1 W=3 L=3

* Wire loads (estimates)
CWN   N     VSS 5f
CWS   S     VSS 2f
CWL   SL    VSS 2f
CWD   D     VSS 3f

.ends ring_stage
