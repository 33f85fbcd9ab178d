* ============================================================================
* ring_limit.spice  limit line of the window ring from its bias
* ============================================================================

.subckt ring_limit IBIAS LIM VDD VSS

* A copy of IBIAS into a master of W/L = 0.21 sets LIM at about the current
* density of the core's reference line, so the window ring's limits carry
* about 21 times IBIAS and do not depend on I_REF.
XMPL LIM   IBIAS VDD   VDD  sky130_fd_pr__pfet_01v8 W=2    L=8    nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMNL LIM   LIM   VSS   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=2    nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire load (estimate)
CWL   LIM   VSS 5f

.ends ring_limit
