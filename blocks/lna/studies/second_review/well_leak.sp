well-to-substrate reverse leakage at 0.7 V
* ----------------------------------------------------------------------------
* well_leak.sp         kit well and n+ junction leakage
* ----------------------------------------------------------------------------

* The kit has no plain NWell-to-substrate diode. ddnwpsub, the outer junction
* of the isolation box (NWell over nBuLay), stands in for it. dantenna (n+ on
* the substrate) is run for comparison only.
.lib cornerDIO.lib dio_tt
.option gmin=1e-18 abstol=1e-18

* wells of 100 and 10000 um2 at 0.7 V reverse
vsmall  ws  0  0.7
vlarge  wl  0  0.7
vnsmall ns  0  0.7
vnlarge nl  0  0.7
xwell_small  ws  0  ddnwpsub  w=10u   l=10u
xwell_large  wl  0  ddnwpsub  w=100u  l=100u
xnplus_small 0  ns  dantenna  w=10u   l=10u
xnplus_large 0  nl  dantenna  w=100u  l=100u

.control
set num_threads=1
foreach celsius 27 85
  option temp=$celsius
  op
  let well_small = -i(vsmall)
  let well_large = -i(vlarge)
  let nplus_small = -i(vnsmall)
  let nplus_large = -i(vnlarge)
  echo "temp_c = $celsius well_100_a = $&well_small well_10000_a = $&well_large"
  echo "nplus_100_a = $&nplus_small nplus_10000_a = $&nplus_large"
  destroy all
end
quit
.endc

.end
