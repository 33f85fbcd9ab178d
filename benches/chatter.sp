ring oscillator output edges under supply ripple at 79 pA
* ============================================================================
* chatter.sp  ring output edges per cycle under supply ripple
* ============================================================================

.include $ROOT/ip/ring.spice
.include $ROOT/benches/reference_line.sp

* The signal current at 200 meV and 0 C. Its nodes ramp at about 120 V/s
* at any temperature, while 1 mV at 100 kHz moves the sense threshold at
* about 300 V/s, so the run keeps the corner's temperature.
.param ibias   = 79p
.param tramp   = 20u
.param ripple  = 1m
.param fripple = 100k

* ----------------------------------------------------------------------------
* Supply with ripple and bias reference
* ----------------------------------------------------------------------------
VSUP  VRAMP   0      pwl(0 0 {tramp} {vdd})
VRIP  VSUPPLY VRAMP  sin(0 {ripple} {fripple})
RSUP  VSUPPLY VDD    1
IBIAS IBIAS   0      pwl(0 0 {tramp} {ibias})
XREF  LIM     VDD    0 reference_line

* ----------------------------------------------------------------------------
* Ring and its next stage
* ----------------------------------------------------------------------------
XDUT  IBIAS LIM OUT VDD 0 ring
XNEXT OUT 0 0 0 VDD VDD QNEXT sky130_fd_sc_hd__dfxtp_1
* OUT route to the counter (estimate)
CWOUT OUT 0 5f

.save v(OUT) v(xdut.d1) v(xdut.n2)

* Tight charge tolerances let the step control see each fast edge
.option method=gear trtol=1 abstol=1e-18 chgtol=1e-18

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------
* The run lasts 1.9 nominal periods (N C_P VDD / I with N C_P = 2.1 pF) and
* resolves each ripple cycle in 20 steps. D1 is the first stage's drive
* output, which OUT buffers, and N2 the node that counts the ring cycles.
.control
set wr_singlescale
set wr_vecnames
shell rm -f chatter.txt
let pwl_supply = @vsup[pwl]
let pwl_bias = @ibias[pwl]
let sin_ripple = @vrip[sin]
let period = 2.1e-12 * pwl_supply[3] / pwl_bias[3]
let tstop = 1.9 * period
let tmax = 1 / (20 * sin_ripple[2])
tran $&tmax $&tstop 0 $&tmax
let out = v(OUT)
let plain = v(xdut.d1)
let node = v(xdut.n2)
wrdata chatter.txt out plain node
.endc

.end
