* ============================================================================
* dea_string.spice  setting string, tap decoder and mux
* ============================================================================

.subckt dea_string VREF SEL0 SEL1 VG1 VG2 VDD VSS

* ----------------------------------------------------------------------------
* Segment lengths
* ----------------------------------------------------------------------------
* F1 = VG1 / VREF = 0.78 and FS = STEP / VREF = 0.08223 set the taps. FS is
* fitted once to a 200 meV slope in the typical arrhenius run. One instance of
* W = 1.41 has R(L) = RH + 325 (L + 0.247) / 1.409 with the kit's head
* RH = 345.83 / 1.565 = 221 ohm, so L = 1.409 (R - RH) / 325 - 0.247.
*   total   RT = 1.197 M
*   step     4 x step_length     R = FS RT / 4            = 24.610 k
*   top     11 x top_length      R = (1 - F1) RT / 11     = 23.942 k
*   bottom  24 x bottom_length   R = (F1 - 4 FS) RT / 24  = 22.499 k
* The head has no temperature coefficient and its own corner spread, so every
* instance is kept near 100 um to give each segment the same head share.
.param step_length   = 105.488
.param top_length    = 102.595
.param bottom_length = 96.342

* ----------------------------------------------------------------------------
* VREF to VG1
* ----------------------------------------------------------------------------
* W = 1.41 gives 0.17% mismatch sigma an instance
XRTOP1     VREF    TOP1    VSS  sky130_fd_pr__res_high_po W=1.41 L={top_length}
XRTOP2     TOP1    TOP2    VSS  sky130_fd_pr__res_high_po W=1.41 L={top_length}
XRTOP3     TOP2    TOP3    VSS  sky130_fd_pr__res_high_po W=1.41 L={top_length}
XRTOP4     TOP3    TOP4    VSS  sky130_fd_pr__res_high_po W=1.41 L={top_length}
XRTOP5     TOP4    TOP5    VSS  sky130_fd_pr__res_high_po W=1.41 L={top_length}
XRTOP6     TOP5    TOP6    VSS  sky130_fd_pr__res_high_po W=1.41 L={top_length}
XRTOP7     TOP6    TOP7    VSS  sky130_fd_pr__res_high_po W=1.41 L={top_length}
XRTOP8     TOP7    TOP8    VSS  sky130_fd_pr__res_high_po W=1.41 L={top_length}
XRTOP9     TOP8    TOP9    VSS  sky130_fd_pr__res_high_po W=1.41 L={top_length}
XRTOP10    TOP9    TOP10   VSS  sky130_fd_pr__res_high_po W=1.41 L={top_length}
XRTOP11    TOP10   VG1     VSS  sky130_fd_pr__res_high_po W=1.41 L={top_length}

* ----------------------------------------------------------------------------
* Steps, VG1 to TAP4
* ----------------------------------------------------------------------------
XRSTEP1A   VG1     STEP1A  VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRSTEP1B   STEP1A  STEP1B  VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRSTEP1C   STEP1B  STEP1C  VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRSTEP1D   STEP1C  TAP1    VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}

XRSTEP2A   TAP1    STEP2A  VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRSTEP2B   STEP2A  STEP2B  VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRSTEP2C   STEP2B  STEP2C  VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRSTEP2D   STEP2C  TAP2    VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}

XRSTEP3A   TAP2    STEP3A  VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRSTEP3B   STEP3A  STEP3B  VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRSTEP3C   STEP3B  STEP3C  VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRSTEP3D   STEP3C  TAP3    VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}

XRSTEP4A   TAP3    STEP4A  VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRSTEP4B   STEP4A  STEP4B  VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRSTEP4C   STEP4B  STEP4C  VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRSTEP4D   STEP4C  TAP4    VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}

* ----------------------------------------------------------------------------
* TAP4 to VSS
* ----------------------------------------------------------------------------
XRBOT1     TAP4    BOT1    VSS  sky130_fd_pr__res_high_po W=1.41 L={bottom_length}
XRBOT2     BOT1    BOT2    VSS  sky130_fd_pr__res_high_po W=1.41 L={bottom_length}
XRBOT3     BOT2    BOT3    VSS  sky130_fd_pr__res_high_po W=1.41 L={bottom_length}
XRBOT4     BOT3    BOT4    VSS  sky130_fd_pr__res_high_po W=1.41 L={bottom_length}
XRBOT5     BOT4    BOT5    VSS  sky130_fd_pr__res_high_po W=1.41 L={bottom_length}
XRBOT6     BOT5    BOT6    VSS  sky130_fd_pr__res_high_po W=1.41 L={bottom_length}
XRBOT7     BOT6    BOT7    VSS  sky130_fd_pr__res_high_po W=1.41 L={bottom_length}
XRBOT8     BOT7    BOT8    VSS  sky130_fd_pr__res_high_po W=1.41 L={bottom_length}
XRBOT9     BOT8    BOT9    VSS  sky130_fd_pr__res_high_po W=1.41 L={bottom_length}
XRBOT10    BOT9    BOT10   VSS  sky130_fd_pr__res_high_po W=1.41 L={bottom_length}
XRBOT11    BOT10   BOT11   VSS  sky130_fd_pr__res_high_po W=1.41 L={bottom_length}
XRBOT12    BOT11   BOT12   VSS  sky130_fd_pr__res_high_po W=1.41 L={bottom_length}
XRBOT13    BOT12   BOT13   VSS  sky130_fd_pr__res_high_po W=1.41 L={bottom_length}
XRBOT14    BOT13   BOT14   VSS  sky130_fd_pr__res_high_po W=1.41 L={bottom_length}
XRBOT15    BOT14   BOT15   VSS  sky130_fd_pr__res_high_po W=1.41 L={bottom_length}
XRBOT16    BOT15   BOT16   VSS  sky130_fd_pr__res_high_po W=1.41 L={bottom_length}
XRBOT17    BOT16   BOT17   VSS  sky130_fd_pr__res_high_po W=1.41 L={bottom_length}
XRBOT18    BOT17   BOT18   VSS  sky130_fd_pr__res_high_po W=1.41 L={bottom_length}
XRBOT19    BOT18   BOT19   VSS  sky130_fd_pr__res_high_po W=1.41 L={bottom_length}
XRBOT20    BOT19   BOT20   VSS  sky130_fd_pr__res_high_po W=1.41 L={bottom_length}
XRBOT21    BOT20   BOT21   VSS  sky130_fd_pr__res_high_po W=1.41 L={bottom_length}
XRBOT22    BOT21   BOT22   VSS  sky130_fd_pr__res_high_po W=1.41 L={bottom_length}
XRBOT23    BOT22   BOT23   VSS  sky130_fd_pr__res_high_po W=1.41 L={bottom_length}
XRBOT24    BOT23   VSS     VSS  sky130_fd_pr__res_high_po W=1.41 L={bottom_length}

* ----------------------------------------------------------------------------
* Tap decoder
* ----------------------------------------------------------------------------
* Static logic, minimum size, idle once SEL is set
XI0P     SEL0B  SEL0   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI0N     SEL0B  SEL0   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P     SEL1B  SEL1   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1N     SEL1B  SEL1   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XD1PA    EN1B   SEL1B  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD1PB    EN1B   SEL0B  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD1NA    EN1B   SEL1B  NS1    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1NB    NS1    SEL0B  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE1P     EN1    EN1B   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XE1N     EN1    EN1B   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XD2PA    EN2B   SEL1B  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD2PB    EN2B   SEL0   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD2NA    EN2B   SEL1B  NS2    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2NB    NS2    SEL0   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE2P     EN2    EN2B   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XE2N     EN2    EN2B   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XD3PA    EN3B   SEL1   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD3PB    EN3B   SEL0B  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD3NA    EN3B   SEL1   NS3    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3NB    NS3    SEL0B  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE3P     EN3    EN3B   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XE3N     EN3    EN3B   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XD4PA    EN4B   SEL1   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD4PB    EN4B   SEL0   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD4NA    EN4B   SEL1   NS4    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4NB    NS4    SEL0   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE4P     EN4    EN4B   VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XE4N     EN4    EN4B   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Tap mux
* ----------------------------------------------------------------------------
* VG2 drives only a gate, so the switches carry no current. L = 0.5 keeps
* the leakage of the three open switches away from the taps.
XT1N     TAP1   EN1    VG2    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1P     TAP1   EN1B   VG2    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2N     TAP2   EN2    VG2    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2P     TAP2   EN2B   VG2    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT3N     TAP3   EN3    VG2    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT3P     TAP3   EN3B   VG2    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT4N     TAP4   EN4    VG2    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT4P     TAP4   EN4B   VG2    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends dea_string
