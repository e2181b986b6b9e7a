pseudo-resistor dummy with drain, gate and source on one net
* ----------------------------------------------------------------------------
* tie.sp               dummy current against its well
* ----------------------------------------------------------------------------

* models, temperature, one dummy bank, sweep limits
.include bench.inc

.option gmin=1e-18 abstol=1e-19 reltol=1e-6

.control
set num_threads=1
set filetype=binary
dc vt $&low $&high $&step
write tie.raw
quit
.endc

.end
