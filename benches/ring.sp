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
* Zero-volt ammeter in the ring's own supply
VAMR  VDD   VRING 0
XDUT  IBIAS LIM OUT VRING 0 ring
XNEXT OUT 0 0 0 VDD VDD QNEXT sky130_fd_sc_hd__dfxtp_1
* OUT route to the counter (estimate)
CWOUT OUT 0 5f

.save v(OUT) v(VDD) v(xdut.n1) v(xdut.s1) v(xdut.s2) i(VAMR)
* Supply current by part, from the pfets that source it (the buffer's X4
* has its drain on VPWR, and ngspice gives its current the same sign)
.save @m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmpn.msky130_fd_pr__pfet_01v8[id] @m.xdut.xst1.xmp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xst2.xmp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xst3.xmp.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xst1.xssp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xst2.xssp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xst3.xssp.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xst1.xsdp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xst2.xsdp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xst3.xsdp.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbuf.x1.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xbuf.x3.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xbuf.x4.msky130_fd_pr__pfet_01v8_hvt[id]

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
shell rm -f ring_periods.txt ring_sense.txt ring_supply.txt
let pwl_supply = @vsup[pwl]
let vsupply = pwl_supply[3]
set vsupply = "$&vsupply"

* Supply current by part at the window ring's bias and the signal ring's bias
* of the power row, at the corner's own temperature, before any sweep sets one
foreach current 5n 72n
  alterparam ibias = $current
  reset
  let period = 2.1e-12 * $vsupply / $current
  let tstop = 4.5 * period
  let tmax = period / 300
  tran $&tmax $&tstop 0 $&tmax
  let out = v(OUT)
  let legs = @m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmpn.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xst1.xmp.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xst2.xmp.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xst3.xmp.msky130_fd_pr__pfet_01v8[id]
  let sense = @m.xdut.xst1.xssp.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xst2.xssp.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xst3.xssp.msky130_fd_pr__pfet_01v8[id]
  let drive = @m.xdut.xst1.xsdp.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xst2.xsdp.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xst3.xsdp.msky130_fd_pr__pfet_01v8[id]
  let buffer = @m.xdut.xbuf.x1.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.xbuf.x3.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.xbuf.x4.msky130_fd_pr__pfet_01v8_hvt[id]
  let total = i(VAMR)
  let bias = 0 * time + $current
  wrdata ring_supply.txt out legs sense drive buffer total bias
end

foreach celsius 0 70
  if $celsius = 0
    set currents = ( 30p 95p 300p 950p 3n 5n 9.5n 30n 100n )
  else
    set currents = ( 200p 560p 1.6n 4.5n 5n 12.5n 35n 100n )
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
