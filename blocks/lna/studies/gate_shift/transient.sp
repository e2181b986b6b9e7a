pseudo-resistor element under the swing, gate node floating
* ----------------------------------------------------------------------------
* transient.sp         settling of the gate node under the LFP swing
* ----------------------------------------------------------------------------

* models, temperature, element, levels, windows and bank size
.include bench.inc

* The element is a bank of parallel copies, the gate capacitance with it, so
* that its femtoampere currents sit well above abstol.
.option gmin=1e-18 abstol=1e-15 reltol=1e-4

* swing on out above the replica by the offset, gate node on its capacitance to the replica
vout   out   0    dc {vcm + offset}  sin({vcm + offset} {swing} {frequency})
vvgn   vgn   0    dc {vcm}
cgate  gn    vgn  {cgate * copies}

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tmax
let shift = v(gn) - v(vgn)
meas tran early avg shift from=$&early_from to=$&early_to
meas tran middle avg shift from=$&middle_from to=$&middle_to
meas tran late avg shift from=$&late_from to=$&late_to
echo "early_v = $&early"
echo "middle_v = $&middle"
echo "late_v = $&late"
quit
.endc

.end
