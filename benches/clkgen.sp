clock generator phases and gaps

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 1n 0.2n 0.2n 97.45n 195.3n)
rclk clksrc clk 100
vd dsrc 0 pulse(0 {vdd} 10n 0.2n 0.2n 195.3n 390.6n)
rd dsrc d 1k
xdb d db vdd 0 inv_load
vrst rst 0 0

xgen vdd 0 clk rst d db p1 p1b p1d p1db p2 p2b p2d p2db p2dp p2dpb p2dn p2dnb rsti rstib clkgen

* SWITCH LOADS OF BOTH INTEGRATORS
xs1 lvl lvl p1d p1db vdd 0 sw_tg
xs2 lvl lvl p1d p1db vdd 0 sw_tg
xs3 lvl lvl p1d p1db vdd 0 sw_tg
xs4 lvl lvl p1d p1db vdd 0 sw_tg
xs5 lvl lvl p2dp p2dpb vdd 0 sw_tg
xs6 lvl lvl p2dp p2dpb vdd 0 sw_tg
xs7 lvl lvl p2dp p2dpb vdd 0 sw_tg
xs8 lvl lvl p2dp p2dpb vdd 0 sw_tg
xs9 lvl lvl p2dn p2dnb vdd 0 sw_tg
xs10 lvl lvl p2dn p2dnb vdd 0 sw_tg
xs11 lvl lvl p2dn p2dnb vdd 0 sw_tg
xs12 lvl lvl p2dn p2dnb vdd 0 sw_tg
xt1 tvl tvl p1 0 sw_n
xt2 tvl tvl p1 0 sw_n
xt3 tvl tvl p1 0 sw_n
xt4 tvl tvl p1 0 sw_n
xt5 tvl tvl p2 0 sw_n
xt6 tvl tvl p2 0 sw_n
xt7 tvl tvl p2 0 sw_n
xt8 tvl tvl p2 0 sw_n
vlevel lsrc 0 0.85
rlevel lsrc lvl 100
vtoplevel tsrc 0 0.4
rtoplevel tsrc tvl 100

.subckt inv_load a y vdd vss
xi a vss vss vdd vdd y sky130_fd_sc_hd__inv_2
.ends

.control
tran 0.5n 800n
meas tran p1_fall when v(p1)='vdd/2' fall=2
meas tran p1d_fall when v(p1d)='vdd/2' fall=2
meas tran p2_rise when v(p2)='vdd/2' rise=2
meas tran p2_fall when v(p2)='vdd/2' fall=3
meas tran p2d_fall when v(p2d)='vdd/2' fall=3
meas tran p1_rise when v(p1)='vdd/2' rise=3
meas tran idd avg i(vdd) from=195.3n to=781.2n
let gap12_ns = (p2_rise - p1_fall) * 1e9
let gap21_ns = (p1_rise - p2_fall) * 1e9
let lag1_ns = (p1d_fall - p1_fall) * 1e9
let lag2_ns = (p2d_fall - p2_fall) * 1e9
let supply_ua = -idd * 1e6
print gap12_ns gap21_ns lag1_ns lag2_ns supply_ua
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
