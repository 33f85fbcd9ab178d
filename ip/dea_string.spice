* ============================================================================
* dea_string.spice  setting string, fine trim ladder, decoders and muxes
* ============================================================================

* ----------------------------------------------------------------------------
* 2:1 mux of the trim tree
* ----------------------------------------------------------------------------
* Y drives only gates, so the switches carry no current. The taps sit near
* 0.70 V, where an nfet with its gate at VDD still conducts at ss, 0 C and
* 1.62 V, and an open nfet has its gate 0.7 V below its source, so its
* leakage is negligible. nfets alone halve the tree's device count and with
* it the cost of every bench that holds the string.
.subckt trim_mux2 A0 A1 S SB Y VDD VSS
XN0      A0     SB     Y      VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1      A1     S      Y      VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Wire between the two switches and the next level
CW       Y      VSS    1f
.ends trim_mux2

.subckt dea_string VREF SEL0 SEL1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VG1 VG2 VDD VSS

* ----------------------------------------------------------------------------
* Segment lengths
* ----------------------------------------------------------------------------
* F1 = VG1 / VREF = 0.78 at code 16 and FS = STEP / VREF = 0.08223 set the
* taps. FS is fitted once to a 200 meV slope in the typical arrhenius run. One
* instance of W = 1.41 has R(L) = RH + 325 (L + 0.247) / 1.409 with the kit's
* head RH = 345.83 / 1.565 = 221 ohm, so L = 1.409 (R - RH) / 325 - 0.247.
*   total    RT = 1.197 M
*   step      4 x step_length     R = FS RT / 4                  = 24.610 k
*   bottom   24 x bottom_length   R = (F1 - 4 FS) RT / 24        = 22.500 k
*   fine      R_F = FS RT / 125 = 787.5 ohm, 0.4 meV of the 50 meV step
*   span      RX || 31 x step_length = 31 R_F                   = 24.413 k
*   top      11 x top_length      R = ((1 - F1) RT - 15 R_F) / 11 = 22.869 k
*   first     4 x first_length    R = (FS RT - 16 R_F) / 4       = 21.460 k
* The span is the fine ladder of 31 step-length units in parallel with RX =
* 25.220 k, so every instance is near 100 um long and keeps near the same
* head share (0.88 to 1.03%). The head has no temperature coefficient, so a
* 20% move of the body resistance (corners and 0 to 70 C) moves the ratio
* of VG1 - VG2 to VREF by at most 0.009% at 200 meV and 0.013% at 50 meV.
.param step_length   = 105.488
.param bottom_length = 96.342
.param top_length    = 97.939
.param span_length   = 108.133
.param first_length  = 91.831

* ----------------------------------------------------------------------------
* VREF to the top of the span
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
XRTOP11    TOP10   FT31    VSS  sky130_fd_pr__res_high_po W=1.41 L={top_length}

* ----------------------------------------------------------------------------
* Span and fine ladder, FT0 to FT31
* ----------------------------------------------------------------------------
* FTk is code k. The ladder carries 24 nA of the string's 0.75 uA.
XRSPAN     FT31    FT0     VSS  sky130_fd_pr__res_high_po W=1.41 L={span_length}
XRF1       FT0     FT1     VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF2       FT1     FT2     VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF3       FT2     FT3     VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF4       FT3     FT4     VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF5       FT4     FT5     VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF6       FT5     FT6     VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF7       FT6     FT7     VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF8       FT7     FT8     VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF9       FT8     FT9     VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF10      FT9     FT10    VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF11      FT10    FT11    VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF12      FT11    FT12    VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF13      FT12    FT13    VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF14      FT13    FT14    VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF15      FT14    FT15    VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF16      FT15    FT16    VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF17      FT16    FT17    VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF18      FT17    FT18    VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF19      FT18    FT19    VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF20      FT19    FT20    VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF21      FT20    FT21    VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF22      FT21    FT22    VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF23      FT22    FT23    VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF24      FT23    FT24    VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF25      FT24    FT25    VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF26      FT25    FT26    VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF27      FT26    FT27    VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF28      FT27    FT28    VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF29      FT28    FT29    VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF30      FT29    FT30    VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}
XRF31      FT30    FT31    VSS  sky130_fd_pr__res_high_po W=1.41 L={step_length}

* ----------------------------------------------------------------------------
* Steps, FT0 to TAP4
* ----------------------------------------------------------------------------
* The first step runs from FT16 (VG1 at code 16) through the span's lower
* part and four shorter instances to TAP1.
XRSTEP1A   FT0     STEP1A  VSS  sky130_fd_pr__res_high_po W=1.41 L={first_length}
XRSTEP1B   STEP1A  STEP1B  VSS  sky130_fd_pr__res_high_po W=1.41 L={first_length}
XRSTEP1C   STEP1B  STEP1C  VSS  sky130_fd_pr__res_high_po W=1.41 L={first_length}
XRSTEP1D   STEP1C  TAP1    VSS  sky130_fd_pr__res_high_po W=1.41 L={first_length}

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
* Trim decoder and mux
* ----------------------------------------------------------------------------
* Static inverters, minimum size, idle once TRIM is set. TRIM0 selects at the
* taps and TRIM4 at VG1, so VG1 sits on FTk with k the code.
XTI0P    TRIM0B TRIM0  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTI0N    TRIM0B TRIM0  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTI1P    TRIM1B TRIM1  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTI1N    TRIM1B TRIM1  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTI2P    TRIM2B TRIM2  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTI2N    TRIM2B TRIM2  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTI3P    TRIM3B TRIM3  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTI3N    TRIM3B TRIM3  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTI4P    TRIM4B TRIM4  VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTI4N    TRIM4B TRIM4  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XM0_0   FT0     FT1     TRIM0 TRIM0B F1_0    VDD VSS trim_mux2
XM0_1   FT2     FT3     TRIM0 TRIM0B F1_1    VDD VSS trim_mux2
XM0_2   FT4     FT5     TRIM0 TRIM0B F1_2    VDD VSS trim_mux2
XM0_3   FT6     FT7     TRIM0 TRIM0B F1_3    VDD VSS trim_mux2
XM0_4   FT8     FT9     TRIM0 TRIM0B F1_4    VDD VSS trim_mux2
XM0_5   FT10    FT11    TRIM0 TRIM0B F1_5    VDD VSS trim_mux2
XM0_6   FT12    FT13    TRIM0 TRIM0B F1_6    VDD VSS trim_mux2
XM0_7   FT14    FT15    TRIM0 TRIM0B F1_7    VDD VSS trim_mux2
XM0_8   FT16    FT17    TRIM0 TRIM0B F1_8    VDD VSS trim_mux2
XM0_9   FT18    FT19    TRIM0 TRIM0B F1_9    VDD VSS trim_mux2
XM0_10  FT20    FT21    TRIM0 TRIM0B F1_10   VDD VSS trim_mux2
XM0_11  FT22    FT23    TRIM0 TRIM0B F1_11   VDD VSS trim_mux2
XM0_12  FT24    FT25    TRIM0 TRIM0B F1_12   VDD VSS trim_mux2
XM0_13  FT26    FT27    TRIM0 TRIM0B F1_13   VDD VSS trim_mux2
XM0_14  FT28    FT29    TRIM0 TRIM0B F1_14   VDD VSS trim_mux2
XM0_15  FT30    FT31    TRIM0 TRIM0B F1_15   VDD VSS trim_mux2

XM1_0   F1_0    F1_1    TRIM1 TRIM1B F2_0    VDD VSS trim_mux2
XM1_1   F1_2    F1_3    TRIM1 TRIM1B F2_1    VDD VSS trim_mux2
XM1_2   F1_4    F1_5    TRIM1 TRIM1B F2_2    VDD VSS trim_mux2
XM1_3   F1_6    F1_7    TRIM1 TRIM1B F2_3    VDD VSS trim_mux2
XM1_4   F1_8    F1_9    TRIM1 TRIM1B F2_4    VDD VSS trim_mux2
XM1_5   F1_10   F1_11   TRIM1 TRIM1B F2_5    VDD VSS trim_mux2
XM1_6   F1_12   F1_13   TRIM1 TRIM1B F2_6    VDD VSS trim_mux2
XM1_7   F1_14   F1_15   TRIM1 TRIM1B F2_7    VDD VSS trim_mux2

XM2_0   F2_0    F2_1    TRIM2 TRIM2B F3_0    VDD VSS trim_mux2
XM2_1   F2_2    F2_3    TRIM2 TRIM2B F3_1    VDD VSS trim_mux2
XM2_2   F2_4    F2_5    TRIM2 TRIM2B F3_2    VDD VSS trim_mux2
XM2_3   F2_6    F2_7    TRIM2 TRIM2B F3_3    VDD VSS trim_mux2

XM3_0   F3_0    F3_1    TRIM3 TRIM3B F4_0    VDD VSS trim_mux2
XM3_1   F3_2    F3_3    TRIM3 TRIM3B F4_1    VDD VSS trim_mux2

XM4_0   F4_0    F4_1    TRIM4 TRIM4B VG1     VDD VSS trim_mux2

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
