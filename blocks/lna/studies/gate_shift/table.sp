pseudo-resistor stage device with every terminal driven
* ----------------------------------------------------------------------------
* table.sp             stage currents over gate, drain and source
* ----------------------------------------------------------------------------

* models, temperature, one device bank a gate plane, sweep limits
.include bench.inc

* Every node is driven, and each plane is a bank of parallel copies. The
* terminals sit near 0 V, because the kit's series resistance (rsw1) drops
* femtovolts, which double precision at 0.72 V cannot resolve, and the sweep
* then stops converging below an abstol of 1e-15 A.
.option gmin=1e-18 abstol=1e-19

.control
set num_threads=1
set filetype=binary
dc vd $&low $&high $&step vs $&low $&high $&step
write table.raw
quit
.endc

.end
