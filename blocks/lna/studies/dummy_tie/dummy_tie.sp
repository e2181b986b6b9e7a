* dummy_tie: pseudo-resistor element with its a-end dummy on the well or on a
*
* The sources sit in series with each element, so the current into a is -i(va).
* Run with the kit's .spiceinit beside the deck and PDK=ihp-sg13g2.

.lib cornerMOSlv.lib mos_tt

* two series stages, gates on the b end, well on the b end
.subckt element a b
XM1 a b n1 b sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XM2 n1 b b b sg13_lv_pmos w=0.15u l=1u ng=1 m=1
.ends

Vb   b 0 0.6

* no dummy
Va1  a1 b 0
X1   a1 b element

* dummy as a MOS row's: shared diffusion on a, gate and outer diffusion on the well
Va2  a2 b 0
X2   a2 b element
XD2  a2 b b b sg13_lv_pmos w=0.15u l=1u ng=1 m=1

* dummy with every terminal on a
Va3  a3 b 0
X3   a3 b element
XD3  a3 a3 a3 b sg13_lv_pmos w=0.15u l=1u ng=1 m=1

.control
set num_threads=1
foreach temperature 27 85
  set temp = $temperature
  alter va1 dc = 0.01
  alter va2 dc = 0.01
  alter va3 dc = 0.01
  op
  let current = i(va1)
  set plus1 = "$&current"
  let current = i(va2)
  set plus2 = "$&current"
  let current = i(va3)
  set plus3 = "$&current"
  alter va1 dc = -0.01
  alter va2 dc = -0.01
  alter va3 dc = -0.01
  op
  let r1 = 0.02 / (i(va1) - $plus1) / 1e9
  let r2 = 0.02 / (i(va2) - $plus2) / 1e9
  let r3 = 0.02 / (i(va3) - $plus3) / 1e9
  echo "temp $temperature: no dummy $&r1 GOhm, dummy on well $&r2 GOhm, dummy on a $&r3 GOhm"
end
.endc
.end
