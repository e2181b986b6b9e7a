pseudo-resistor element with its gates lifted above the channel
* ----------------------------------------------------------------------------
* pr_gate.sp           pseudo-resistor resistance against gate lift
* ----------------------------------------------------------------------------

* corner, temperature and size
.include bench.inc

* femtoampere currents, see pr_element.sp
.option gmin=1e-18 abstol=1e-15

* element, well on the low-impedance end a
* Both gates sit at vge, the level a replica loop would set. The lift is
* stepped from the control block.
vge  g  0  0.72
va   a  0  dc 0.72  ac 1
vb   b  0  dc 0.72
xm1  mid  g  a  a  sg13_lv_pmos  w={wid}  l={len}  ng=1  m=1
xm2  mid  g  b  a  sg13_lv_pmos  w={wid}  l={len}  ng=1  m=1

* same element into a floating gate node, for the DC shift
xm3  midf  g  a   a  sg13_lv_pmos  w={wid}  l={len}  ng=1  m=1
xm4  midf  g  bf  a  sg13_lv_pmos  w={wid}  l={len}  ng=1  m=1

.control
set num_threads=1
foreach lift 0 0.1 0.2 0.3 0.4
  alter vge dc = 0.72 + $lift
  op
  let into_gate_node = i(vb)
  let shift = 1000 * (v(bf) - v(a))
  set gate_node_current = $&into_gate_node
  set gate_shift = $&shift
  ac lin 1 1e-6 1e-6
  let r_ac = 1 / real(i(vb))
  echo "lift_v = $lift r_ohm = $&r_ac ib_dc_a = $gate_node_current shift_mv = $gate_shift"
  destroy all
end
quit
.endc

.end
