one stage device as one instance and as a bank
* ----------------------------------------------------------------------------
* instance.sp          drain-source conductance against the multiplier
* ----------------------------------------------------------------------------

* models, temperature, and each device 20 mV either side of its source
.include bench.inc

.option gmin=1e-18 abstol=1e-21 reltol=1e-6

.control
set num_threads=1
op
let g_one = (i(vsop) - i(vson)) / 0.04
let g_bank = (i(vsbp) - i(vsbn)) / 0.04 / copies
echo "g_one_s = $&g_one"
echo "g_bank_s = $&g_bank"
quit
.endc

.end
