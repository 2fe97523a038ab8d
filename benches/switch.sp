Switch on-resistance through the last stage's own static state

Vdd  supply 0 {vdd}
Vlo  vlo    0 {vlo}
Vgd  vgd    0 {vgd}
* pull-up on, pull-down off
Vgp  gp     0 0
Vnd  nd     0 0
Rpull supply drain 40
* a DC path for ts
Rts  ts     0 1meg
Xdut gp nd gate drain ts vlo vgd 0 pa_switch
.control
set num_threads=1
op
let switch_ron = v(drain)*40/(v(supply) - v(drain))
let gate_v = v(gate)
print switch_ron gate_v
.endc
.end
