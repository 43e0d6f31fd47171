Bias generator start-up from zero on a supply ramp

.param ramp=1u
.param tstop={ramp + 60u}
.csparam tstop={tstop}
.csparam vsupply={vdd}

* SUPPLY AND REFERENCE RAMPS
vsup vdd_src 0 pwl(0 0 {ramp} {vdd})
rsup vdd_src vdd 2
vrefn refn_src 0 pwl(0 0 {ramp} {vrefn})
rrefn refn_src vrefn 1k
crefn vrefn 0 1p

* TRIM AT CODE 8
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 vdd 10k

* BIAS WITH BOTH OTAS AS LOAD
* The OTA inputs sit at VCMI and the outputs are shorted as in reset. CMC takes VCMB, so the sinks mirror the replica.
xbias vdd 0 vrefn trim0 trim1 trim2 trim3 ibp1 ibp2 vbpc vbnc vcmi vcmb bias
vibp1 ibp1_ota ibp1 0
vibp2 ibp2_ota ibp2 0
xota1 vdd vdd 0 vcmi vcmi outp1 outn1 vcmb ibp1_ota vbpc vbnc vcmb ota_fc
xota2 vdd vdd 0 vcmi vcmi outp2 outn2 vcmb ibp2_ota vbpc vbnc vcmb ota_fc_q
rout1 outp1 outn1 500
rout2 outp2 outn2 500

.control
save v(vdd) vibp1#branch
tran 20n $&tstop 0 50n

* FINAL CURRENT
let tlate = tstop - 5u
meas tran ifinal avg vibp1#branch from=$&tlate to=$&tstop
let final = abs(ifinal)
let final_ua = final * 1e6

* SETTLING FROM 90% SUPPLY
* The last entry into the 5% band counts, and a current already inside it at 90% supply gives zero.
let v90 = 0.9 * vsupply
meas tran t90 when v(vdd)=$&v90 rise=1
let outside = abs(abs(vibp1#branch) - final) - 0.05 * final
meas tran tin when outside=0 fall=last
if (final > 5e-6) & (final < 20e-6) & (tin > 0)
  let start = tin - t90
  if start < 0
    let start = 0
  end
  let start_us = start * 1e6
  print final_ua start_us
else
  echo "IBP1 never reached a working current, no start-up time reported"
end
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc

.end
