* lr_bias: bias generator from the 10 uA reference
.subckt lr_bias vdd vss ibias vbp vbcp vbcn vbn vbtp vbtn vswp vswn

* reference diode at the nmos tail density
xr ibias ibias vss vss sg13_hv_nmos w=5u l=2u ng=1

* vbp: a diode at the density of the summing sources, 10 uA
xm1 vbp ibias vss vss sg13_hv_nmos w=5u l=2u ng=1
xdp vbp vbp vdd vdd sg13_hv_pmos w=30u l=2u ng=4

* vbn: a diode of its own, so the pin's noise and load stay off the nmos sources
xm2 vbn vbp vdd vdd sg13_hv_pmos w=30u l=2u ng=4
xdn vbn vbn vss vss sg13_hv_nmos w=5u l=2u ng=1

* tail biases: 10 uA diodes at the tail densities
xm3 vbtp vbn vss vss sg13_hv_nmos w=5u l=2u ng=1
xdtp vbtp vbtp vdd vdd sg13_hv_pmos w=13.6u l=2u ng=2
xm4 vbtn vbp vdd vdd sg13_hv_pmos w=30u l=2u ng=4
xdtn vbtn vbtn vss vss sg13_hv_nmos w=5u l=2u ng=1

* cascode biases: diodes whose vgs is the cascode vgs plus 0.25 V to 0.3 V at tt, the drain voltage left for
* the source below; sized for the hot fast corner, where the cascodes run out first
xm5 vbcp vbn vss vss sg13_hv_nmos w=5u l=2u ng=1
xdcp vbcp vbcp vdd vdd sg13_hv_pmos w=13u l=2u ng=1

* vbcn at 17.5 uA: the nmos cascodes' gates kick it while the output slews, and from a 10 uA diode it came back
* slowly enough to leave a 1 mV tail on the follower's step. More current costs more of the loop's gain margin.
* Mirror and diode are 1.75 times the 10 uA leg (30u/4, 3u/1) at the same current per width. The mirror keeps its
* 7.5 um fingers, and the diode takes two 2.625 um fingers, near the old 3 um one, because its VGS follows finger
* width too: they keep vbcn within 1 mV of its 10 uA value, where one 5.25 um finger set it 2 mV lower at ff_hot
* and took the pmos pair's gate-drain voltage past its rating (doc/failures/model_step_time_step.rst)
xm6 vbcn vbp vdd vdd sg13_hv_pmos w=52.5u l=2u ng=7
xdcn vbcn vbcn vss vss sg13_hv_nmos w=5.25u l=2u ng=2

* switch references: a threshold plus about 0.45 V, so both pairs overlap at mid-supply at ss_cold and 3.0 V
xm7 vswp vbn vss vss sg13_hv_nmos w=5u l=2u ng=1
xdsp vswp vswp vdd vdd sg13_hv_pmos w=4u l=2u ng=1
xm8 vswn vbp vdd vdd sg13_hv_pmos w=30u l=2u ng=4
xdsn vswn vswn vss vss sg13_hv_nmos w=2u l=2u ng=1

* wire loads
xw1 vbp vss cparasitic c=20f
xw2 vbn vss cparasitic c=20f
xw3 vbcp vss cparasitic c=20f
xw4 vbcn vss cparasitic c=20f
.ends lr_bias
