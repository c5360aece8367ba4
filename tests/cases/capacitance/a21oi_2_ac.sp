* kiln a21oi_2 A1 input capacitance from the AC admittance, swept across the supply
.lib "{models}" {section}
.temp {temperature}
{netlist}
vvpwr vpwr 0 {voltage}
vvgnd vgnd 0 0

* A2 high and B1 low, so Y is the inverse of A1
va1 a1 0 dc 0 ac 1
x1 a1 vpwr vgnd vgnd vgnd vpwr vpwr y sky130_fd_sc_hdll__a21oi_2
cload y 0 {load}

.control
set noaskquit
foreach level {levels}
alter va1 dc = $level
ac lin 1 {frequency} {frequency}
let c = -imag(i(va1)) / (2 * pi * {frequency})
echo cv $level $&c
destroy all
end
echo cv done
quit
.endc
.end
