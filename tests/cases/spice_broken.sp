v1 a 0 {vdd}
x1 a 0 no_such_cell
.control
op
.endc
.end
