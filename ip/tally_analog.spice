* ============================================================================
* tally_analog.spice  analog top level of the tally IP
* ============================================================================

.include dea_string.spice
.include tl_core.spice
.include ring.spice

.subckt tally_analog VREF SEL0 SEL1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IREF IWIN FSIG FWIN VDD VSS

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
XSTR  VREF SEL0 SEL1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VG1 VG2 VDD VSS dea_string
XCORE VG1 VG2 IREF IOUT VDD VSS tl_core
* Signal ring on I_OUT, window ring on IWIN
XRSIG IOUT FSIG VDD VSS ring
XRWIN IWIN FWIN VDD VSS ring

* ----------------------------------------------------------------------------
* Wire loads between blocks (estimates)
* ----------------------------------------------------------------------------
* VG1 and VG2 run about 100 um from the string to the pair
CW1   VG1  VSS  10f
CW2   VG2  VSS  10f
CW3   IOUT VSS  8f

.ends tally_analog
