* ============================================================================
* reference_line.sp  the core's I_REF line for benches of one ring
* ============================================================================

* The signal ring's limits hang on the core's reference line. A bench of one
* ring rebuilds that line from the bench's 500 nA I_REF and four fingers like
* the core's MC.
.subckt reference_line LIM VDD VSS
IREF  VDD   LIM   500n
XMC1  LIM   LIM   VSS   VSS  sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC2  LIM   LIM   VSS   VSS  sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC3  LIM   LIM   VSS   VSS  sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC4  LIM   LIM   VSS   VSS  sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Wire load (estimate)
CWL   LIM   VSS   10f
.ends reference_line
