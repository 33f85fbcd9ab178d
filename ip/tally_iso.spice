* ============================================================================
* tally_iso.spice  kit isolation cells on the controller's inputs
* ============================================================================

* Transistor view of rtl/tally_iso.sv: the same kit cells on the same nets.
* ISO is high while the controller's domain is off. RST_N_HELD is then held
* high, and every setting keeps the value that its latch held when ISO rose.
.subckt tally_iso ISO RST_N SEL1 SEL0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ WLEN1 WLEN0 NPOW1 NPOW0 RST_N_HELD SEL_HELD1 SEL_HELD0 TRIM_HELD4
+ TRIM_HELD3 TRIM_HELD2 TRIM_HELD1 TRIM_HELD0 WLEN_HELD1 WLEN_HELD0
+ NPOW_HELD1 NPOW_HELD0 VDD VSS

* ----------------------------------------------------------------------------
* Always-on inverter and reset isolation
* ----------------------------------------------------------------------------
* The latches are transparent while SLEEP_B is high, so SLEEP_B is the
* inverse of ISO.
XINV     ISO    VSS VSS VDD VDD SLEEP_B sky130_fd_sc_hd__inv_1
XRST     RST_N  ISO VSS VSS VDD VDD RST_N_HELD sky130_fd_sc_hd__lpflow_inputiso1p_1

* ----------------------------------------------------------------------------
* Setting latches
* ----------------------------------------------------------------------------
XLSEL1   SEL1   SLEEP_B VSS VSS VDD VDD SEL_HELD1   sky130_fd_sc_hd__lpflow_inputisolatch_1
XLSEL0   SEL0   SLEEP_B VSS VSS VDD VDD SEL_HELD0   sky130_fd_sc_hd__lpflow_inputisolatch_1
XLTRIM4  TRIM4  SLEEP_B VSS VSS VDD VDD TRIM_HELD4  sky130_fd_sc_hd__lpflow_inputisolatch_1
XLTRIM3  TRIM3  SLEEP_B VSS VSS VDD VDD TRIM_HELD3  sky130_fd_sc_hd__lpflow_inputisolatch_1
XLTRIM2  TRIM2  SLEEP_B VSS VSS VDD VDD TRIM_HELD2  sky130_fd_sc_hd__lpflow_inputisolatch_1
XLTRIM1  TRIM1  SLEEP_B VSS VSS VDD VDD TRIM_HELD1  sky130_fd_sc_hd__lpflow_inputisolatch_1
XLTRIM0  TRIM0  SLEEP_B VSS VSS VDD VDD TRIM_HELD0  sky130_fd_sc_hd__lpflow_inputisolatch_1
XLWLEN1  WLEN1  SLEEP_B VSS VSS VDD VDD WLEN_HELD1  sky130_fd_sc_hd__lpflow_inputisolatch_1
XLWLEN0  WLEN0  SLEEP_B VSS VSS VDD VDD WLEN_HELD0  sky130_fd_sc_hd__lpflow_inputisolatch_1
XLNPOW1  NPOW1  SLEEP_B VSS VSS VDD VDD NPOW_HELD1  sky130_fd_sc_hd__lpflow_inputisolatch_1
XLNPOW0  NPOW0  SLEEP_B VSS VSS VDD VDD NPOW_HELD0  sky130_fd_sc_hd__lpflow_inputisolatch_1

* ----------------------------------------------------------------------------
* Wire loads (estimates)
* ----------------------------------------------------------------------------
* ISO and SLEEP_B run along the row of twelve cells, about 100 um each
CWISO         ISO         VSS 10f
CWSLEEPB      SLEEP_B     VSS 10f
* SEL and TRIM run about 150 um to the string; the rest stay in the logic
CWRST         RST_N_HELD  VSS 3f
CWSEL_HELD1   SEL_HELD1   VSS 15f
CWSEL_HELD0   SEL_HELD0   VSS 15f
CWTRIM_HELD4  TRIM_HELD4  VSS 15f
CWTRIM_HELD3  TRIM_HELD3  VSS 15f
CWTRIM_HELD2  TRIM_HELD2  VSS 15f
CWTRIM_HELD1  TRIM_HELD1  VSS 15f
CWTRIM_HELD0  TRIM_HELD0  VSS 15f
CWWLEN_HELD1  WLEN_HELD1  VSS 3f
CWWLEN_HELD0  WLEN_HELD0  VSS 3f
CWNPOW_HELD1  NPOW_HELD1  VSS 3f
CWNPOW_HELD0  NPOW_HELD0  VSS 3f

.ends tally_iso
