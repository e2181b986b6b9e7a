* recovery: gain and output offset after an artifact, common-mode steps and a reset
*
* Five amplifiers share one time axis. At 10 ms each input takes a step: 100
* mV differential (diff, a stimulation artifact), or a common-mode step of
* +100, -100, +200 or -200 mV. rst is pulsed high from 20 ms to 25 ms for
* diff, up200 and down200, and stays low for up100 and down100. A 1 mVpp
* differential tone at 1 kHz starts at 30 ms. Each gain is fitted over the
* five cycles from 35 ms to 40 ms, 10 ms after the release, with a Hann
* window, and each offset is the differential output under the same window,
* which takes out the tone. The transient takes at most 10 us a step.

* The gate nodes of lna have only teraohm DC paths.
.option gmin=1e-15 trtol=0.5

Vdd   vdd   0 {vdd}
Vstep step  0 pwl(0 0 10m 0 10.01m 1)
Vrst  rst   0 pwl(0 0 20m 0 20.01m {vdd} 25m {vdd} 25.01m 0)
Vidle idle  0 0
Vtone tone  0 sin(0 0.5m 1k 30m)
Eap   ap    0 tone 0 0.5
Ean   an    0 tone 0 -0.5
* The DC-only shorts of the ac benches are 1e25 H inductors, which a transient
* cannot step. Here they are switches, closed for the operating point only.
.model aidsw sw vt=0.5 vh=0.1 ron=1 roff=1e30
Vaid  aidctl 0 pwl(0 1 1n 0)

* Breakpoints every 150 ns for 30 us after each edge, then every 750 ns for
* 150 us, and trtol 0.5. With the default step control ngspice takes steps of
* microseconds into an edge. The kit's PSP models have no voltage limiting, so
* the first Newton update puts rstb and the element gates volts beyond the
* rails, the element chains' inner nodes run to hundreds of volts and then to
* nan, and every smaller retry starts from that nan and ends in "timestep too
* small" (reported at whichever free node comes first, ibias in this deck).
* A 1 pF on ibias, reltol 1e-4, abstol or roff only changed the step sequence
* and passed some edges by chance. A slower rst edge needs breakpoints along
* its whole ramp: with 2 ms edges and these sources only at their start, the
* run stopped the same way partway up the edge.
Vtick10 tick10 0 pulse(0 1 10m 50n 50n 50n 150n 200)
Vtick11 tick11 0 pulse(0 1 10.03m 250n 250n 250n 750n 200)
Vtick20 tick20 0 pulse(0 1 20m 50n 50n 50n 150n 200)
Vtick21 tick21 0 pulse(0 1 20.03m 250n 250n 250n 750n 200)
Vtick25 tick25 0 pulse(0 1 25m 50n 50n 50n 150n 200)
Vtick26 tick26 0 pulse(0 1 25.03m 250n 250n 250n 750n 200)

* ---- 100 mV differential step, then a reset ------------------------------------------

Ib_diff  ib_diff  0 100n
Ep_diff  ip_diff  ap step 0 0.05
En_diff  in_diff  an step 0 -0.05
Xdiff  ip_diff in_diff op_diff on_diff rst ib_diff vdd 0 lna
* shorts across every pseudo-resistor stage for the operating point, opened at 1 ns
Sdiff_gp0 xdiff.gn_p diff_sgp0 aidctl 0 aidsw
Vdiff_gp0 diff_sgp0 xdiff.x_pr_ng.na1 0.25m
Sdiff_gp1 xdiff.x_pr_ng.na1 diff_sgp1 aidctl 0 aidsw
Vdiff_gp1 diff_sgp1 xdiff.x_pr_ng.na2 0.25m
Sdiff_gp2 xdiff.x_pr_ng.na2 diff_sgp2 aidctl 0 aidsw
Vdiff_gp2 diff_sgp2 xdiff.x_pr_ng.na3 0.25m
Sdiff_gp3 xdiff.x_pr_ng.na3 diff_sgp3 aidctl 0 aidsw
Vdiff_gp3 diff_sgp3 xdiff.prm_p 0.25m
Sdiff_gp4 xdiff.prm_p diff_sgp4 aidctl 0 aidsw
Vdiff_gp4 diff_sgp4 xdiff.x_pr_no.na1 0.25m
Sdiff_gp5 xdiff.x_pr_no.na1 diff_sgp5 aidctl 0 aidsw
Vdiff_gp5 diff_sgp5 xdiff.x_pr_no.na2 0.25m
Sdiff_gp6 xdiff.x_pr_no.na2 diff_sgp6 aidctl 0 aidsw
Vdiff_gp6 diff_sgp6 xdiff.x_pr_no.na3 0.25m
Sdiff_gp7 xdiff.x_pr_no.na3 diff_sgp7 aidctl 0 aidsw
Vdiff_gp7 diff_sgp7 on_diff 0.25m
Sdiff_gn0 xdiff.gn_n diff_sgn0 aidctl 0 aidsw
Vdiff_gn0 diff_sgn0 xdiff.x_pr_ng.nb1 0.25m
Sdiff_gn1 xdiff.x_pr_ng.nb1 diff_sgn1 aidctl 0 aidsw
Vdiff_gn1 diff_sgn1 xdiff.x_pr_ng.nb2 0.25m
Sdiff_gn2 xdiff.x_pr_ng.nb2 diff_sgn2 aidctl 0 aidsw
Vdiff_gn2 diff_sgn2 xdiff.x_pr_ng.nb3 0.25m
Sdiff_gn3 xdiff.x_pr_ng.nb3 diff_sgn3 aidctl 0 aidsw
Vdiff_gn3 diff_sgn3 xdiff.prm_n 0.25m
Sdiff_gn4 xdiff.prm_n diff_sgn4 aidctl 0 aidsw
Vdiff_gn4 diff_sgn4 xdiff.x_pr_no.nb1 0.25m
Sdiff_gn5 xdiff.x_pr_no.nb1 diff_sgn5 aidctl 0 aidsw
Vdiff_gn5 diff_sgn5 xdiff.x_pr_no.nb2 0.25m
Sdiff_gn6 xdiff.x_pr_no.nb2 diff_sgn6 aidctl 0 aidsw
Vdiff_gn6 diff_sgn6 xdiff.x_pr_no.nb3 0.25m
Sdiff_gn7 xdiff.x_pr_no.nb3 diff_sgn7 aidctl 0 aidsw
Vdiff_gn7 diff_sgn7 op_diff 0.25m
Sdiff_pp0 xdiff.gp_p diff_spp0 aidctl 0 aidsw
Vdiff_pp0 diff_spp0 xdiff.x_pr_p.na1 0.25m
Sdiff_pp1 xdiff.x_pr_p.na1 diff_spp1 aidctl 0 aidsw
Vdiff_pp1 diff_spp1 xdiff.vbp 0.25m
Sdiff_pn0 xdiff.gp_n diff_spn0 aidctl 0 aidsw
Vdiff_pn0 diff_spn0 xdiff.x_pr_p.nb1 0.25m
Sdiff_pn1 xdiff.x_pr_p.nb1 diff_spn1 aidctl 0 aidsw
Vdiff_pn1 diff_spn1 xdiff.vbp 0.25m
Cp_diff  op_diff  0 1p
Cn_diff  on_diff  0 1p

* ---- common-mode step of +100 mV, no reset -------------------------------------------

Ib_up100  ib_up100  0 100n
Ep_up100  ip_up100  ap step 0 0.1
En_up100  in_up100  an step 0 0.1
Xup100  ip_up100 in_up100 op_up100 on_up100 idle ib_up100 vdd 0 lna
* shorts across every pseudo-resistor stage for the operating point, opened at 1 ns
Sup100_gp0 xup100.gn_p up100_sgp0 aidctl 0 aidsw
Vup100_gp0 up100_sgp0 xup100.x_pr_ng.na1 0.25m
Sup100_gp1 xup100.x_pr_ng.na1 up100_sgp1 aidctl 0 aidsw
Vup100_gp1 up100_sgp1 xup100.x_pr_ng.na2 0.25m
Sup100_gp2 xup100.x_pr_ng.na2 up100_sgp2 aidctl 0 aidsw
Vup100_gp2 up100_sgp2 xup100.x_pr_ng.na3 0.25m
Sup100_gp3 xup100.x_pr_ng.na3 up100_sgp3 aidctl 0 aidsw
Vup100_gp3 up100_sgp3 xup100.prm_p 0.25m
Sup100_gp4 xup100.prm_p up100_sgp4 aidctl 0 aidsw
Vup100_gp4 up100_sgp4 xup100.x_pr_no.na1 0.25m
Sup100_gp5 xup100.x_pr_no.na1 up100_sgp5 aidctl 0 aidsw
Vup100_gp5 up100_sgp5 xup100.x_pr_no.na2 0.25m
Sup100_gp6 xup100.x_pr_no.na2 up100_sgp6 aidctl 0 aidsw
Vup100_gp6 up100_sgp6 xup100.x_pr_no.na3 0.25m
Sup100_gp7 xup100.x_pr_no.na3 up100_sgp7 aidctl 0 aidsw
Vup100_gp7 up100_sgp7 on_up100 0.25m
Sup100_gn0 xup100.gn_n up100_sgn0 aidctl 0 aidsw
Vup100_gn0 up100_sgn0 xup100.x_pr_ng.nb1 0.25m
Sup100_gn1 xup100.x_pr_ng.nb1 up100_sgn1 aidctl 0 aidsw
Vup100_gn1 up100_sgn1 xup100.x_pr_ng.nb2 0.25m
Sup100_gn2 xup100.x_pr_ng.nb2 up100_sgn2 aidctl 0 aidsw
Vup100_gn2 up100_sgn2 xup100.x_pr_ng.nb3 0.25m
Sup100_gn3 xup100.x_pr_ng.nb3 up100_sgn3 aidctl 0 aidsw
Vup100_gn3 up100_sgn3 xup100.prm_n 0.25m
Sup100_gn4 xup100.prm_n up100_sgn4 aidctl 0 aidsw
Vup100_gn4 up100_sgn4 xup100.x_pr_no.nb1 0.25m
Sup100_gn5 xup100.x_pr_no.nb1 up100_sgn5 aidctl 0 aidsw
Vup100_gn5 up100_sgn5 xup100.x_pr_no.nb2 0.25m
Sup100_gn6 xup100.x_pr_no.nb2 up100_sgn6 aidctl 0 aidsw
Vup100_gn6 up100_sgn6 xup100.x_pr_no.nb3 0.25m
Sup100_gn7 xup100.x_pr_no.nb3 up100_sgn7 aidctl 0 aidsw
Vup100_gn7 up100_sgn7 op_up100 0.25m
Sup100_pp0 xup100.gp_p up100_spp0 aidctl 0 aidsw
Vup100_pp0 up100_spp0 xup100.x_pr_p.na1 0.25m
Sup100_pp1 xup100.x_pr_p.na1 up100_spp1 aidctl 0 aidsw
Vup100_pp1 up100_spp1 xup100.vbp 0.25m
Sup100_pn0 xup100.gp_n up100_spn0 aidctl 0 aidsw
Vup100_pn0 up100_spn0 xup100.x_pr_p.nb1 0.25m
Sup100_pn1 xup100.x_pr_p.nb1 up100_spn1 aidctl 0 aidsw
Vup100_pn1 up100_spn1 xup100.vbp 0.25m
Cp_up100  op_up100  0 1p
Cn_up100  on_up100  0 1p

* ---- common-mode step of -100 mV, no reset -------------------------------------------

Ib_down100  ib_down100  0 100n
Ep_down100  ip_down100  ap step 0 -0.1
En_down100  in_down100  an step 0 -0.1
Xdown100  ip_down100 in_down100 op_down100 on_down100 idle ib_down100 vdd 0 lna
* shorts across every pseudo-resistor stage for the operating point, opened at 1 ns
Sdown100_gp0 xdown100.gn_p down100_sgp0 aidctl 0 aidsw
Vdown100_gp0 down100_sgp0 xdown100.x_pr_ng.na1 0.25m
Sdown100_gp1 xdown100.x_pr_ng.na1 down100_sgp1 aidctl 0 aidsw
Vdown100_gp1 down100_sgp1 xdown100.x_pr_ng.na2 0.25m
Sdown100_gp2 xdown100.x_pr_ng.na2 down100_sgp2 aidctl 0 aidsw
Vdown100_gp2 down100_sgp2 xdown100.x_pr_ng.na3 0.25m
Sdown100_gp3 xdown100.x_pr_ng.na3 down100_sgp3 aidctl 0 aidsw
Vdown100_gp3 down100_sgp3 xdown100.prm_p 0.25m
Sdown100_gp4 xdown100.prm_p down100_sgp4 aidctl 0 aidsw
Vdown100_gp4 down100_sgp4 xdown100.x_pr_no.na1 0.25m
Sdown100_gp5 xdown100.x_pr_no.na1 down100_sgp5 aidctl 0 aidsw
Vdown100_gp5 down100_sgp5 xdown100.x_pr_no.na2 0.25m
Sdown100_gp6 xdown100.x_pr_no.na2 down100_sgp6 aidctl 0 aidsw
Vdown100_gp6 down100_sgp6 xdown100.x_pr_no.na3 0.25m
Sdown100_gp7 xdown100.x_pr_no.na3 down100_sgp7 aidctl 0 aidsw
Vdown100_gp7 down100_sgp7 on_down100 0.25m
Sdown100_gn0 xdown100.gn_n down100_sgn0 aidctl 0 aidsw
Vdown100_gn0 down100_sgn0 xdown100.x_pr_ng.nb1 0.25m
Sdown100_gn1 xdown100.x_pr_ng.nb1 down100_sgn1 aidctl 0 aidsw
Vdown100_gn1 down100_sgn1 xdown100.x_pr_ng.nb2 0.25m
Sdown100_gn2 xdown100.x_pr_ng.nb2 down100_sgn2 aidctl 0 aidsw
Vdown100_gn2 down100_sgn2 xdown100.x_pr_ng.nb3 0.25m
Sdown100_gn3 xdown100.x_pr_ng.nb3 down100_sgn3 aidctl 0 aidsw
Vdown100_gn3 down100_sgn3 xdown100.prm_n 0.25m
Sdown100_gn4 xdown100.prm_n down100_sgn4 aidctl 0 aidsw
Vdown100_gn4 down100_sgn4 xdown100.x_pr_no.nb1 0.25m
Sdown100_gn5 xdown100.x_pr_no.nb1 down100_sgn5 aidctl 0 aidsw
Vdown100_gn5 down100_sgn5 xdown100.x_pr_no.nb2 0.25m
Sdown100_gn6 xdown100.x_pr_no.nb2 down100_sgn6 aidctl 0 aidsw
Vdown100_gn6 down100_sgn6 xdown100.x_pr_no.nb3 0.25m
Sdown100_gn7 xdown100.x_pr_no.nb3 down100_sgn7 aidctl 0 aidsw
Vdown100_gn7 down100_sgn7 op_down100 0.25m
Sdown100_pp0 xdown100.gp_p down100_spp0 aidctl 0 aidsw
Vdown100_pp0 down100_spp0 xdown100.x_pr_p.na1 0.25m
Sdown100_pp1 xdown100.x_pr_p.na1 down100_spp1 aidctl 0 aidsw
Vdown100_pp1 down100_spp1 xdown100.vbp 0.25m
Sdown100_pn0 xdown100.gp_n down100_spn0 aidctl 0 aidsw
Vdown100_pn0 down100_spn0 xdown100.x_pr_p.nb1 0.25m
Sdown100_pn1 xdown100.x_pr_p.nb1 down100_spn1 aidctl 0 aidsw
Vdown100_pn1 down100_spn1 xdown100.vbp 0.25m
Cp_down100  op_down100  0 1p
Cn_down100  on_down100  0 1p

* ---- common-mode step of +200 mV, then a reset ---------------------------------------

Ib_up200  ib_up200  0 100n
Ep_up200  ip_up200  ap step 0 0.2
En_up200  in_up200  an step 0 0.2
Xup200  ip_up200 in_up200 op_up200 on_up200 rst ib_up200 vdd 0 lna
* shorts across every pseudo-resistor stage for the operating point, opened at 1 ns
Sup200_gp0 xup200.gn_p up200_sgp0 aidctl 0 aidsw
Vup200_gp0 up200_sgp0 xup200.x_pr_ng.na1 0.25m
Sup200_gp1 xup200.x_pr_ng.na1 up200_sgp1 aidctl 0 aidsw
Vup200_gp1 up200_sgp1 xup200.x_pr_ng.na2 0.25m
Sup200_gp2 xup200.x_pr_ng.na2 up200_sgp2 aidctl 0 aidsw
Vup200_gp2 up200_sgp2 xup200.x_pr_ng.na3 0.25m
Sup200_gp3 xup200.x_pr_ng.na3 up200_sgp3 aidctl 0 aidsw
Vup200_gp3 up200_sgp3 xup200.prm_p 0.25m
Sup200_gp4 xup200.prm_p up200_sgp4 aidctl 0 aidsw
Vup200_gp4 up200_sgp4 xup200.x_pr_no.na1 0.25m
Sup200_gp5 xup200.x_pr_no.na1 up200_sgp5 aidctl 0 aidsw
Vup200_gp5 up200_sgp5 xup200.x_pr_no.na2 0.25m
Sup200_gp6 xup200.x_pr_no.na2 up200_sgp6 aidctl 0 aidsw
Vup200_gp6 up200_sgp6 xup200.x_pr_no.na3 0.25m
Sup200_gp7 xup200.x_pr_no.na3 up200_sgp7 aidctl 0 aidsw
Vup200_gp7 up200_sgp7 on_up200 0.25m
Sup200_gn0 xup200.gn_n up200_sgn0 aidctl 0 aidsw
Vup200_gn0 up200_sgn0 xup200.x_pr_ng.nb1 0.25m
Sup200_gn1 xup200.x_pr_ng.nb1 up200_sgn1 aidctl 0 aidsw
Vup200_gn1 up200_sgn1 xup200.x_pr_ng.nb2 0.25m
Sup200_gn2 xup200.x_pr_ng.nb2 up200_sgn2 aidctl 0 aidsw
Vup200_gn2 up200_sgn2 xup200.x_pr_ng.nb3 0.25m
Sup200_gn3 xup200.x_pr_ng.nb3 up200_sgn3 aidctl 0 aidsw
Vup200_gn3 up200_sgn3 xup200.prm_n 0.25m
Sup200_gn4 xup200.prm_n up200_sgn4 aidctl 0 aidsw
Vup200_gn4 up200_sgn4 xup200.x_pr_no.nb1 0.25m
Sup200_gn5 xup200.x_pr_no.nb1 up200_sgn5 aidctl 0 aidsw
Vup200_gn5 up200_sgn5 xup200.x_pr_no.nb2 0.25m
Sup200_gn6 xup200.x_pr_no.nb2 up200_sgn6 aidctl 0 aidsw
Vup200_gn6 up200_sgn6 xup200.x_pr_no.nb3 0.25m
Sup200_gn7 xup200.x_pr_no.nb3 up200_sgn7 aidctl 0 aidsw
Vup200_gn7 up200_sgn7 op_up200 0.25m
Sup200_pp0 xup200.gp_p up200_spp0 aidctl 0 aidsw
Vup200_pp0 up200_spp0 xup200.x_pr_p.na1 0.25m
Sup200_pp1 xup200.x_pr_p.na1 up200_spp1 aidctl 0 aidsw
Vup200_pp1 up200_spp1 xup200.vbp 0.25m
Sup200_pn0 xup200.gp_n up200_spn0 aidctl 0 aidsw
Vup200_pn0 up200_spn0 xup200.x_pr_p.nb1 0.25m
Sup200_pn1 xup200.x_pr_p.nb1 up200_spn1 aidctl 0 aidsw
Vup200_pn1 up200_spn1 xup200.vbp 0.25m
Cp_up200  op_up200  0 1p
Cn_up200  on_up200  0 1p

* ---- common-mode step of -200 mV, then a reset ---------------------------------------

Ib_down200  ib_down200  0 100n
Ep_down200  ip_down200  ap step 0 -0.2
En_down200  in_down200  an step 0 -0.2
Xdown200  ip_down200 in_down200 op_down200 on_down200 rst ib_down200 vdd 0 lna
* shorts across every pseudo-resistor stage for the operating point, opened at 1 ns
Sdown200_gp0 xdown200.gn_p down200_sgp0 aidctl 0 aidsw
Vdown200_gp0 down200_sgp0 xdown200.x_pr_ng.na1 0.25m
Sdown200_gp1 xdown200.x_pr_ng.na1 down200_sgp1 aidctl 0 aidsw
Vdown200_gp1 down200_sgp1 xdown200.x_pr_ng.na2 0.25m
Sdown200_gp2 xdown200.x_pr_ng.na2 down200_sgp2 aidctl 0 aidsw
Vdown200_gp2 down200_sgp2 xdown200.x_pr_ng.na3 0.25m
Sdown200_gp3 xdown200.x_pr_ng.na3 down200_sgp3 aidctl 0 aidsw
Vdown200_gp3 down200_sgp3 xdown200.prm_p 0.25m
Sdown200_gp4 xdown200.prm_p down200_sgp4 aidctl 0 aidsw
Vdown200_gp4 down200_sgp4 xdown200.x_pr_no.na1 0.25m
Sdown200_gp5 xdown200.x_pr_no.na1 down200_sgp5 aidctl 0 aidsw
Vdown200_gp5 down200_sgp5 xdown200.x_pr_no.na2 0.25m
Sdown200_gp6 xdown200.x_pr_no.na2 down200_sgp6 aidctl 0 aidsw
Vdown200_gp6 down200_sgp6 xdown200.x_pr_no.na3 0.25m
Sdown200_gp7 xdown200.x_pr_no.na3 down200_sgp7 aidctl 0 aidsw
Vdown200_gp7 down200_sgp7 on_down200 0.25m
Sdown200_gn0 xdown200.gn_n down200_sgn0 aidctl 0 aidsw
Vdown200_gn0 down200_sgn0 xdown200.x_pr_ng.nb1 0.25m
Sdown200_gn1 xdown200.x_pr_ng.nb1 down200_sgn1 aidctl 0 aidsw
Vdown200_gn1 down200_sgn1 xdown200.x_pr_ng.nb2 0.25m
Sdown200_gn2 xdown200.x_pr_ng.nb2 down200_sgn2 aidctl 0 aidsw
Vdown200_gn2 down200_sgn2 xdown200.x_pr_ng.nb3 0.25m
Sdown200_gn3 xdown200.x_pr_ng.nb3 down200_sgn3 aidctl 0 aidsw
Vdown200_gn3 down200_sgn3 xdown200.prm_n 0.25m
Sdown200_gn4 xdown200.prm_n down200_sgn4 aidctl 0 aidsw
Vdown200_gn4 down200_sgn4 xdown200.x_pr_no.nb1 0.25m
Sdown200_gn5 xdown200.x_pr_no.nb1 down200_sgn5 aidctl 0 aidsw
Vdown200_gn5 down200_sgn5 xdown200.x_pr_no.nb2 0.25m
Sdown200_gn6 xdown200.x_pr_no.nb2 down200_sgn6 aidctl 0 aidsw
Vdown200_gn6 down200_sgn6 xdown200.x_pr_no.nb3 0.25m
Sdown200_gn7 xdown200.x_pr_no.nb3 down200_sgn7 aidctl 0 aidsw
Vdown200_gn7 down200_sgn7 op_down200 0.25m
Sdown200_pp0 xdown200.gp_p down200_spp0 aidctl 0 aidsw
Vdown200_pp0 down200_spp0 xdown200.x_pr_p.na1 0.25m
Sdown200_pp1 xdown200.x_pr_p.na1 down200_spp1 aidctl 0 aidsw
Vdown200_pp1 down200_spp1 xdown200.vbp 0.25m
Sdown200_pn0 xdown200.gp_n down200_spn0 aidctl 0 aidsw
Vdown200_pn0 down200_spn0 xdown200.x_pr_p.nb1 0.25m
Sdown200_pn1 xdown200.x_pr_p.nb1 down200_spn1 aidctl 0 aidsw
Vdown200_pn1 down200_spn1 xdown200.vbp 0.25m
Cp_down200  op_down200  0 1p
Cn_down200  on_down200  0 1p

.control
set num_threads=1
tran 10u 40m 0 10u
let vi_diff = v(ip_diff) - v(in_diff)
let vo_diff = v(op_diff) - v(on_diff)
let vi_up100 = v(ip_up100) - v(in_up100)
let vo_up100 = v(op_up100) - v(on_up100)
let vi_down100 = v(ip_down100) - v(in_down100)
let vo_down100 = v(op_down100) - v(on_down100)
let vi_up200 = v(ip_up200) - v(in_up200)
let vo_up200 = v(op_up200) - v(on_up200)
let vi_down200 = v(ip_down200) - v(in_down200)
let vo_down200 = v(op_down200) - v(on_down200)
linearize vi_diff vo_diff vi_up100 vo_up100 vi_down100 vo_down100 vi_up200 vo_up200 vi_down200 vo_down200

* Hann window over five cycles, its edges half a step off the grid
let phase  = 2*pi*1k*time
let start  = 35m
let length = 5m
let inside = (time gt start - 5u) and (time lt start + length - 5u)
let window = inside*(1 - cos(2*pi*(time - start)/length))

let co = mean(vo_diff*cos(phase)*window)
let so = mean(vo_diff*sin(phase)*window)
let ci = mean(vi_diff*cos(phase)*window)
let si = mean(vi_diff*sin(phase)*window)
let diff_gain_db = db(sqrt(co^2 + so^2)/sqrt(ci^2 + si^2))
let diff_offset_mv = 1e3*mean(vo_diff*window)/mean(window)
print diff_gain_db diff_offset_mv

let co = mean(vo_up100*cos(phase)*window)
let so = mean(vo_up100*sin(phase)*window)
let ci = mean(vi_up100*cos(phase)*window)
let si = mean(vi_up100*sin(phase)*window)
let up100_gain_db = db(sqrt(co^2 + so^2)/sqrt(ci^2 + si^2))
let up100_offset_mv = 1e3*mean(vo_up100*window)/mean(window)
print up100_gain_db up100_offset_mv

let co = mean(vo_down100*cos(phase)*window)
let so = mean(vo_down100*sin(phase)*window)
let ci = mean(vi_down100*cos(phase)*window)
let si = mean(vi_down100*sin(phase)*window)
let down100_gain_db = db(sqrt(co^2 + so^2)/sqrt(ci^2 + si^2))
let down100_offset_mv = 1e3*mean(vo_down100*window)/mean(window)
print down100_gain_db down100_offset_mv

let co = mean(vo_up200*cos(phase)*window)
let so = mean(vo_up200*sin(phase)*window)
let ci = mean(vi_up200*cos(phase)*window)
let si = mean(vi_up200*sin(phase)*window)
let up200_gain_db = db(sqrt(co^2 + so^2)/sqrt(ci^2 + si^2))
let up200_offset_mv = 1e3*mean(vo_up200*window)/mean(window)
print up200_gain_db up200_offset_mv

let co = mean(vo_down200*cos(phase)*window)
let so = mean(vo_down200*sin(phase)*window)
let ci = mean(vi_down200*cos(phase)*window)
let si = mean(vi_down200*sin(phase)*window)
let down200_gain_db = db(sqrt(co^2 + so^2)/sqrt(ci^2 + si^2))
let down200_offset_mv = 1e3*mean(vo_down200*window)/mean(window)
print down200_gain_db down200_offset_mv
.endc
.end
