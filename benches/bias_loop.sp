Bias generator V-to-I loop: master current and phase margin

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefn refn_src 0 dc {vrefn} ac 1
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

* RESISTOR REFERENCE
* One unit of the master string (six in series) at a sixth of VREFN gives VREFN/R at this corner.
vunit unit_top 0 {vrefn/6}
xunit unit_top 0 0 sky130_fd_pr__res_high_po W=0.69 L=105

.control
save v(vrefn) v(xbias.x) vunit#branch vibp1#branch

* OPERATING POINT
op
let r_master = v(vrefn) / abs(vunit#branch)
let i_master = v(xbias.x) / r_master
let ratio = i_master / (v(vrefn) / r_master)
let i_ibp1 = abs(vibp1#branch)
let i_master_ua = i_master * 1e6
let ibp1_ua = i_ibp1 * 1e6
print i_master_ua ibp1_ua ratio

* LOOP GAIN
* No break: T = H/(1 - H) from the follower response H = v(x)/v(VREFN), which keeps the DC point.
if (ratio > 0.95) & (ratio < 1.05) & (i_ibp1 > 5e-6) & (i_ibp1 < 20e-6)
  ac dec 40 10 1g
  let h = v(xbias.x) / v(vrefn)
  let loop = h / (1 - h)
  let loop_db = db(loop)
  let loop_deg = 180 + cph(loop) * 180 / pi
  meas ac gain_db find loop_db at=10
  meas ac ugf when loop_db=0 fall=1
  meas ac pm find loop_deg when loop_db=0 fall=1
  if (gain_db > 20) & (ugf > 0)
    let ugf_mhz = ugf / 1e6
    let pm_deg = pm
    print gain_db ugf_mhz pm_deg
  else
    echo "loop gain never crosses unity, no phase margin reported"
  end
else
  echo "master current is not VREFN/R, the loop is not at its operating point"
end
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc

.end
