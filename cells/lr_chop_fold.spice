* lr_chop_fold: fold chopper CH2, make-before-break between the fold nodes and the cascode sources
.subckt lr_chop_fold vdd vss dnl dnr dpl dpr cpl cpr cnl cnr fold_a fold_b fold_an fold_bn

* the drive's fold nets swap the paths as the input chopper makes, with both paths on for 2 ns to 3 ns around
* that edge, so a fold node never floats: a phase-a switch has its gate on fold_b (pmos) or fold_bn (nmos)

* small switches, because the charge that the turning-on switches draw shifts every fold node the same
* way until the others turn off, and the output stage turns that into a glitch of one sign at both edges
* (143 uV of chopped offset at tt with 80 um and 28 um, 17 uV at these sizes, in development runs); the on
* resistance is then 330 Ohm to 650 Ohm over the corners, which the static-phase loop rows cover

* top, pmos near vdd - 0.25 V
xpa dnl fold_b cpl vdd sg13_hv_pmos w=16u l=0.5u ng=2
xpb dnr fold_b cpr vdd sg13_hv_pmos w=16u l=0.5u ng=2
xpc dnl fold_a cpr vdd sg13_hv_pmos w=16u l=0.5u ng=2
xpd dnr fold_a cpl vdd sg13_hv_pmos w=16u l=0.5u ng=2

* bottom, nmos near 0.3 V
xna dpl fold_bn cnl vss sg13_hv_nmos w=6u l=0.6u ng=2
xnb dpr fold_bn cnr vss sg13_hv_nmos w=6u l=0.6u ng=2
xnc dpl fold_an cnr vss sg13_hv_nmos w=6u l=0.6u ng=2
xnd dpr fold_an cnl vss sg13_hv_nmos w=6u l=0.6u ng=2

* wire loads
xw1 cpl vss cparasitic c=20f
xw2 cpr vss cparasitic c=20f
xw3 cnl vss cparasitic c=20f
xw4 cnr vss cparasitic c=20f
.ends lr_chop_fold
