* Supply and reference current

vdd vdd 0 {vdd}
vss vss 0 0

* 20 nA reference from vdd, with 5 GOhm of source resistance and 1 pF of pin capacitance.
* Without the capacitance the reference diode's node follows every clock edge's coupling,
* and about one whole-circuit trim in twenty stopped with "timestep too small" at an edge.
iref vdd iref 20n
rref vdd iref 5g
ciref iref 0 1p
