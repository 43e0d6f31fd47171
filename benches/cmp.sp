cmp offset and hysteresis, differential input ramped up and down

* The default tolerance moves the trip points by about 0.1 mV, so the deck
* tightens it.
.option reltol=1e-4

* SUPPLY AND CLOCK
VSUP vdd 0 {vdd}
VCLK clks 0 PULSE(0 {vdd} 20n 0.2n 0.2n 92.8n 195.3125n)
RCLK clks clk 50

* INTEG2-LIKE SOURCE
* Ramp knots sit on the rising clock edges (20.1 ns + k tc), so the input at
* edge k is known exactly.
.param tc = 195.3125n te = 20.1n
.param ua = -40m ub = 40m da = 40m db = -40m nramp = 8
.param tramp = {nramp*tc}
VDIF dif 0 PWL(0 {ua} {te+tc} {ua} {te+tc+tramp} {ub} {te+2*tc+tramp} {da} {te+2*tc+2*tramp} {db})
BINP srcp 0 V = {vcm} + 0.5*v(dif)
BINN srcn 0 V = {vcm} - 0.5*v(dif)
RSP srcp inp 3k
RSN srcn inn 3k
CIP inp 0 0.5p
CIN inn 0 0.5p

* COMPARATOR
XDUT vdd 0 inp inn clk d db cmp

* CLOCK GENERATOR GATES
XLD1 d 0 0 vdd vdd yd1 sky130_fd_sc_hd__inv_1
XLD2 d 0 0 vdd vdd yd2 sky130_fd_sc_hd__inv_1
XLB1 db 0 0 vdd vdd yb1 sky130_fd_sc_hd__inv_1
XLB2 db 0 0 vdd vdd yb2 sky130_fd_sc_hd__inv_1

.control
save v(d) v(vdd)

* Four passes of eight steps narrow the window about each trip point, to a
* last step of 0.08 mV. Trip estimates are kept in shell variables because
* every tran starts a new plot and hides the vectors of the last one.
set tripup = 0
set tripdown = 0
set valid = 1
set cycles = 8
foreach span 40e-3 8e-3 1.6e-3 0.32e-3

  * RAMP UP, MOVE, RAMP DOWN
  if $valid > 0
    let ua = $tripup - $span
    let ub = $tripup + $span
    let da = $tripdown + $span
    let db = $tripdown - $span
    alterparam ua = $&ua
    alterparam ub = $&ub
    alterparam da = $&da
    alterparam db = $&db
    alterparam nramp = $cycles
    reset
    let tstop = 20.1e-9 + (3 + 2*$cycles)*195.3125e-9
    tran 10n $&tstop

    * DECISIONS BEFORE EACH RAMP
    let tc = 195.3125e-9
    let te = 20.1e-9
    let step = 2*$span/$cycles
    let half = 0.5*v(vdd)[0]
    let tbelow = te + 1.5*tc
    let tabove = te + (2.5 + $cycles)*tc
    meas tran dbelow find v(d) at=$&tbelow
    meas tran dabove find v(d) at=$&tabove

    * FIRST FLIP OF EACH RAMP
    let tup = -1
    let tdown = -1
    meas tran tup when v(d)=$&half rise=1 from=$&tbelow
    meas tran tdown when v(d)=$&half fall=1 from=$&tabove
    set valid = 0
    if dbelow < half and dabove > half and tup > 0 and tdown > 0
      let kup = floor((tup - te)/tc)
      let kdown = floor((tdown - te)/tc)
      if kup <= 1 + $cycles
        let up = $tripup - $span + (kup - 1)*step - step/2
        let down = $tripdown + $span - (kdown - 2 - $cycles)*step + step/2
        set tripup = "$&up"
        set tripdown = "$&down"
        set valid = 1
      end
    end
  end
end

* RESULTS
if $valid > 0
  * round to 1 uV, so a zero reads as zero
  let offset_mv = floor(1e6*($tripup + $tripdown)/2 + 0.5)/1e3
  let hysteresis_mv = floor(1e6*($tripup - $tripdown) + 0.5)/1e3
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
end
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc

.end
