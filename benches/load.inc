* load: a sink whose set current is the voltage of its control node (1 V for 1 A)
* The behavioural source stands in for a transistor sink outside the IP. It draws the set current
* within 0.01% above 0.5 V and falls smoothly to zero at 0 V, so it lets go of VOUT while the pass
* device is held off instead of dragging it below ground as an ideal current source would.
.subckt sink_load out vss ctrl
bsink out vss i = v(ctrl, vss) * tanh(v(out, vss) / 0.1)
.ends sink_load
