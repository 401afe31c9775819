* lr_classab: floating class-AB control and its floating copy
.subckt lr_classab vdd vss fl_top fl_bot gp gn vbp vbn

* control between the output gates: 15 uA each of the 30 uA branch at rest
xcp gn vabp gp vdd sg13_hv_pmos w=20u l=1u ng=2
xcn gp vabn gn vss sg13_hv_nmos w=8u l=1u ng=2

* floating source in the left branch: the control's sizes on the same gate voltages; it splits its 30 uA
* unlike the control (about 24 uA in xfp and 8 uA in xfn at mid-supply, tt)
xfp fl_bot vabp fl_top vdd sg13_hv_pmos w=20u l=1u ng=2
xfn fl_top vabn fl_bot vss sg13_hv_nmos w=8u l=1u ng=2

* clamp of fl_top at about vdd - 1 V, off at rest. while the nmos pair slews, xfn wants more than the 8 uA left to
* the branch, and without the clamp fl_top falls onto fl_bot and its recovery kicks the bottom mirror
xcl vdd vdd fl_top vss sg13_hv_nmos w=10u l=1u ng=2

* clamp of gp at about vabn - vt, off in operation. with the input beyond the output's reach near vdd, gp and gn
* otherwise fall to about 0.2 V and the output pair holds more than 3.3 V across its oxide at 3.6 V
xcg vdd vabn gp vss sg13_hv_nmos w=10u l=1u ng=2

* pmos stack at 10 uA: xmp over 33 for 330 uA and control over 1.5 for 15 uA, which sets iq near 400 uA
xsp1 vs1 vs1 vdd vdd sg13_hv_pmos w=27u l=0.5u ng=2
xsp2 vabp vabp vs1 vdd sg13_hv_pmos w=13.34u l=1u ng=2
xsbn vabp vbn vss vss sg13_hv_nmos w=5u l=2u ng=2

* nmos stack at 10 uA: xmn over 33 and control over 1.5
xsn1 vs2 vs2 vss vss sg13_hv_nmos w=13.5u l=0.6u ng=2
xsn2 vabn vabn vs2 vss sg13_hv_nmos w=5.34u l=1u ng=2
xsbp vabn vbp vdd vdd sg13_hv_pmos w=30u l=2u ng=4

.ends lr_classab
