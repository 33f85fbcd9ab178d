ring oscillator output edges per cycle at the lowest currents
* ============================================================================
* ring_edges.sp  ring output edges per cycle at the lowest currents
* ============================================================================

.include $ROOT/ip/ring.spice
.include $ROOT/benches/reference_line.sp

.param ibias = 100p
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
* OUT route to the counter and the flop's output route (estimates)
CWOUT OUT   0 5f
CWQN  QNEXT 0 2f

.save v(OUT) v(VDD) v(xdut.n2)

* Gear and charge tolerances below a cell node's charge, as in the ring bench
.option method=gear trtol=1 abstol=1e-18 chgtol=1e-18

* ----------------------------------------------------------------------------
* Bias sweep
* ----------------------------------------------------------------------------
* Each transient lasts 4 nominal periods (N C_P VDD / I with N C_P = 2.1 pF),
* at least two whole cycles of N2 after start-up at every corner, with the
* step held under 1/300 of a period. N2 counts the ring cycles, because its
* rise lies two stage delays away from the rising edge of OUT.
.control
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f ring_edges.txt
let pwl_supply = @vsup[pwl]
let vsupply = pwl_supply[3]
set vsupply = "$&vsupply"

foreach current 30p 100p
  alterparam ibias = $current
  reset
  let period = 2.1e-12 * $vsupply / $current
  let tstop = 4 * period
  let tmax = period / 300
  tran $&tmax $&tstop 0 $&tmax
  let out = v(OUT)
  let node = v(xdut.n2)
  let supply = v(VDD)
  let bias = 0 * time + $current
  wrdata ring_edges.txt out node supply bias
end
.endc

.end
