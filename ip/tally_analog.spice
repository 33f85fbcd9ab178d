* ============================================================================
* tally_analog.spice  analog top level of the tally IP
* ============================================================================

.include dea_string.spice
.include tl_core.spice
.include ring.spice
.include ring_limit.spice

.subckt tally_analog VREF SEL0 SEL1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IREF IWIN FSIG FWIN VDD VSS

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
XSTR  VREF SEL0 SEL1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VG1 VG2 VDD VSS dea_string
XCORE VG1 VG2 IREF IOUT VDD VSS tl_core
* Signal ring on I_OUT, window ring on IWIN. Each ring's sense stages are
* limited from its own reference: the signal ring's from I_REF's line, the
* window ring's from IWIN.
XRSIG IOUT IREF FSIG VDD VSS ring
XRWIN IWIN WLIM FWIN VDD VSS ring
XWLIM IWIN WLIM VDD VSS ring_limit

* ----------------------------------------------------------------------------
* Wire loads between blocks (estimates)
* ----------------------------------------------------------------------------
* VG1 and VG2 run about 100 um from the string to the pair
CW1   VG1  VSS  10f
CW2   VG2  VSS  10f
CW3   IOUT VSS  8f

.ends tally_analog
