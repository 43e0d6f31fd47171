* One capacitor unit of the netlist's size, driven at 1 MHz through a small resistor.
vac drive 0 dc 0 ac 1
rac drive top 10
xunit top 0 sky130_fd_pr__cap_mim_m3_1 W={width} L={length} MF=1 m=1

.control
ac lin 1 1meg 1meg
let unit_f = abs(imag(i(vac))) / (2 * pi * 1e6)
print unit_f
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
