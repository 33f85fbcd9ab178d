* ============================================================================
* tl_core.spice  input pair, mirrors and translinear loop
* ============================================================================
*
* I_OUT = I_REF * I_D2 / I_D1, with I_D2 / I_D1 = exp(-kappa (VG1 - VG2) / UT).
* MA, MB, MC and MD run in weak inversion. MB and MD share the source SL, so
* their source terms cancel in the loop whatever the body effect.
*
* Each finger is one instance, as drawn in layout/tl_core.py, so that the
* schematic and the extracted core simulate the same widths and draw their
* mismatch finger by finger. nfet fingers are at least 7 um wide to stay in
* the kit's widest model bin.
* Junction areas: ad = as = 0.29 W, pd = ps = 2 (W + 0.29), one finger.

.subckt tl_core VG1 VG2 IREF IOUT VDD VSS

* ----------------------------------------------------------------------------
* Reference and its mirrors
* ----------------------------------------------------------------------------
* MC is both the loop device that carries I_REF and the master of the tail
* and follower bias mirrors, so its gate (IREF) is the one bias line.
XMC1  IREF  IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMC2  IREF  IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMC3  IREF  IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMC4  IREF  IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
* 1:5 from MC, 100 nA tail
XMT   TAIL  IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 W=8  L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1:5 from MC, 100 nA follower bias
XMS   Y     IREF  VSS   VSS  sky130_fd_pr__nfet_01v8 W=8  L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* W/L = 10 keeps the inversion coefficient under 0.05 with the whole tail at ff
* and 70 C. 40 um2 each keeps the pair's share of dEa mismatch near 0.5 meV.
XM5A  D1    VG1   TAIL  VSS  sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
XM5B  D1    VG1   TAIL  VSS  sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
XM6A  D2    VG2   TAIL  VSS  sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
XM6B  D2    VG2   TAIL  VSS  sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58

* ----------------------------------------------------------------------------
* pfet mirrors, 1:1
* ----------------------------------------------------------------------------
* Long L holds the 16 pA mirror against drain-voltage differences. Two
* fingers a device make the four one common-centroid array.
XMP1A D1    D1    VDD   VDD  sky130_fd_pr__pfet_01v8 W=5  L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP1B D1    D1    VDD   VDD  sky130_fd_pr__pfet_01v8 W=5  L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP3A G1    D1    VDD   VDD  sky130_fd_pr__pfet_01v8 W=5  L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP3B G1    D1    VDD   VDD  sky130_fd_pr__pfet_01v8 W=5  L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2A D2    D2    VDD   VDD  sky130_fd_pr__pfet_01v8 W=5  L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2B D2    D2    VDD   VDD  sky130_fd_pr__pfet_01v8 W=5  L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP4A X     D2    VDD   VDD  sky130_fd_pr__pfet_01v8 W=5  L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP4B X     D2    VDD   VDD  sky130_fd_pr__pfet_01v8 W=5  L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Translinear loop
* ----------------------------------------------------------------------------
* Four equal devices of W/L = 20 with MC above, weak inversion up to I_REF at
* ff and 70 C. Their threshold differences add straight into dEa.
XMA1  G1    G1    VSS   VSS  sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMA2  G1    G1    VSS   VSS  sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMA3  G1    G1    VSS   VSS  sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMA4  G1    G1    VSS   VSS  sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMB1  X     G1    SL    VSS  sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMB2  X     G1    SL    VSS  sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMB3  X     G1    SL    VSS  sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMB4  X     G1    SL    VSS  sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMD1  IOUT  IREF  SL    VSS  sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMD2  IOUT  IREF  SL    VSS  sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMD3  IOUT  IREF  SL    VSS  sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMD4  IOUT  IREF  SL    VSS  sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58

* ----------------------------------------------------------------------------
* Loop feedback
* ----------------------------------------------------------------------------
* MF sinks I_D2 + I_OUT from SL. Its gate is driven from X through the
* follower MFO, so X sits a follower VGS above MF's gate and MB keeps its
* drain voltage at 200 meV.
XMFO  VDD   X     Y     VSS  sky130_fd_pr__nfet_01v8 W=4  L=1 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMF   SL    Y     VSS   VSS  sky130_fd_pr__nfet_01v8 W=4  L=1 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* Dominant pole on X, at least C_SL / 2 for phase margin
XCX   X     VSS   sky130_fd_pr__cap_mim_m3_1 W=10 L=10

.ends tl_core
