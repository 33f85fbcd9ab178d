ring oscillator frequency per bias current at 0 C and 70 C
* ============================================================================
* ring.sp  ring oscillator f/I over bias current and temperature
* ============================================================================

.include $ROOT/ip/ring.spice
.include $ROOT/benches/reference_line.sp

.param ibias = 1n
.param tramp = 20u

* ----------------------------------------------------------------------------
* Supply, bias and limit references
* ----------------------------------------------------------------------------
VSUP  VSUPPLY 0      pwl(0 0 {tramp} {vdd})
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

.save v(OUT) v(VDD) v(xdut.n1) v(xdut.s1) v(xdut.s2)

* The default abstol and chgtol sit above the charge of a standard cell node,
* so the step control never sees a fast edge beside a slow node and the
* solver can leave it in the wrong state for a step. Tight charge tolerances
* and gear keep the edges clean at the low currents.
.option method=gear trtol=1 abstol=1e-18 chgtol=1e-18

* ----------------------------------------------------------------------------
* Bias sweeps
* ----------------------------------------------------------------------------
* Each transient lasts 4.5 nominal periods (N C_P VDD / I with N C_P = 2.1 pF)
* with the step held under 1/300 of a period. The post script skips the first
* fifth of each run as start-up.
.control
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f ring_periods.txt ring_sense.txt
let pwl_supply = @vsup[pwl]
let vsupply = pwl_supply[3]
set vsupply = "$&vsupply"

foreach celsius 0 70
  if $celsius = 0
    set currents = ( 30p 95p 300p 950p 3n 9.5n 30n 100n )
  else
    set currents = ( 200p 560p 1.6n 4.5n 12.5n 35n 100n )
  end
  foreach current $currents
    alterparam ibias = $current
    reset
    option temp = $celsius
    let period = 2.1e-12 * $vsupply / $current
    let tstop = 4.5 * period
    let tmax = period / 300
    tran $&tmax $&tstop 0 $&tmax
    let out = v(OUT)
    let celsius = 0 * time + $celsius
    let bias = 0 * time + $current
    wrdata ring_periods.txt out celsius bias
    if ($celsius = 0) & ((bias[0] < 31p) | (bias[0] > 99n))
      let node = v(xdut.n1)
      let sense = v(xdut.s1)
      let next = v(xdut.s2)
      let supply = v(VDD)
      wrdata ring_sense.txt node sense next supply bias
    end
  end
end
.endc

.end
