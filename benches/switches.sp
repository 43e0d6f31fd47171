bottom-plate switch on-resistance and open leakage

* SUPPLIES
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* ON RESISTANCE AT FOUR LEVELS
.param itest=10u
xs042 a042 b042 en enb vdd 0 sw_tg
vs042 b042 0 0.42
is042 0 a042 {itest}
xs085 a085 b085 en enb vdd 0 sw_tg
vs085 b085 0 0.85
is085 0 a085 {itest}
xs091 a091 b091 en enb vdd 0 sw_tg
vs091 b091 0 0.91
is091 0 a091 {itest}
xs128 a128 b128 en enb vdd 0 sw_tg
vs128 b128 0 1.28
is128 0 a128 {itest}

* OPEN SWITCH HOLDING A SAMPLED PLATE
* Samples 0.42 V onto 1 pF, opens, then takes the far side to 1.28 V, the largest drop across the open switch.
vhold gate 0 pulse({vdd} 0 50n 0.2n 0.2n 1u 2u)
vholdb gateb 0 pulse(0 {vdd} 50n 0.2n 0.2n 1u 2u)
vfar farsrc 0 pwl(0 0.42 60n 0.42 60.2n 1.28)
rfar farsrc far 200
xhold far held gate gateb vdd 0 sw_tg
xcs1 0 held sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcs2 0 held sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcs3 0 held sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
xcs4 0 held sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1

.control
op
let ron042 = (v(a042) - v(b042)) / 10u
let ron085 = (v(a085) - v(b085)) / 10u
let ron091 = (v(a091) - v(b091)) / 10u
let ron128 = (v(a128) - v(b128)) / 10u
print ron042 ron085 ron091 ron128
tran 0.1n 270n
meas tran held_start find v(held) at=65n
meas tran held_end find v(held) at=260.3n
let leak_mv = (held_end - held_start) * 1000
print leak_mv
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
