* lfp: gain and distortion of the amplifier on 10 Hz tones of 0.5 and 5 mVpp
*
* The tones start at 0 s from the operating point, because the high-pass time
* constant runs to minutes at the cold corners. The response is left 1 s (10
* cycles) to settle and the tones are fitted over the next 5 whole cycles,
* 1 s to 1.5 s, on the 100 us grid of the run. The fit is weighted by a Hann
* window over those cycles, because with a flat one the tail of the 0.5 Hz
* high-pass transient moved THD by 0.7 %. THD takes harmonics 2 to 9. The
* transient takes at most 100 us a step, 15000 steps or more.

* The gate nodes of lna have only teraohm DC paths.
.option gmin=1e-15

.param amp_small = 0.25m
.param amp_large = 2.5m

Vdd   vdd   0 {vdd}
Vrst  rst   0 0
Vtone tone  0 dc 0 sin(0 1 10)

* ---- 0.5 mVpp ----------------------------------------------------------------------

Ib05  ib05  0 100n
Ep05  ip05  0 tone 0 {amp_small/2}
En05  in05  0 tone 0 {-amp_small/2}
X05   ip05 in05 op05 on05 rst ib05 vdd 0 lna
Cp05  op05  0 1p
Cn05  on05  0 1p

* ---- 5 mVpp ------------------------------------------------------------------------

Ib5   ib5   0 100n
Ep5   ip5   0 tone 0 {amp_large/2}
En5   in5   0 tone 0 {-amp_large/2}
X5    ip5 in5 op5 on5 rst ib5 vdd 0 lna
Cp5   op5   0 1p
Cn5   on5   0 1p

.control
set num_threads=1
tran 100u 1.5 0 100u
let vi05 = v(ip05) - v(in05)
let vo05 = v(op05) - v(on05)
let vi5  = v(ip5) - v(in5)
let vo5  = v(op5) - v(on5)
linearize vi05 vo05 vi5 vo5

* Hann window, its edges half a step off the grid
let fin    = 10
let start  = 1
let length = 0.5
let phase  = 2*pi*fin*time
let inside = (time gt start - 50u) and (time lt start + length - 50u)
let window = inside*(1 - cos(2*pi*(time - start)/length))

* fundamentals
let ci05 = mean(vi05*cos(phase)*window)
let si05 = mean(vi05*sin(phase)*window)
let co05 = mean(vo05*cos(phase)*window)
let so05 = mean(vo05*sin(phase)*window)
let gain05_db = db(sqrt(co05^2 + so05^2)/sqrt(ci05^2 + si05^2))
let ci5 = mean(vi5*cos(phase)*window)
let si5 = mean(vi5*sin(phase)*window)
let co5 = mean(vo5*cos(phase)*window)
let so5 = mean(vo5*sin(phase)*window)
let gain5_db = db(sqrt(co5^2 + so5^2)/sqrt(ci5^2 + si5^2))
print gain05_db gain5_db

* harmonics of the large tone
let harmonics = 0
let order = 2
while order le 9
  let ch = mean(vo5*cos(order*phase)*window)
  let sh = mean(vo5*sin(order*phase)*window)
  let harmonics = harmonics + ch^2 + sh^2
  let order = order + 1
end
let thd5_pct = 100*sqrt(harmonics/(co5^2 + so5^2))
print thd5_pct
.endc
.end
