* stand-in for the run.sp of a chopped noise run: the fold chopper as drawn, the other leaves left out
.include cells.spice

.subckt lr_amp_chop vdd vss inp inn out ibias vdd_dig chop
xcore vdd vss inp inn out vbp vbcp vbcn vbn vbtp vbtn vswp vswn phase_a phase_b phase_an phase_bn lr_core_chop
.ends lr_amp_chop

.subckt lr_core_chop vdd vss inp inn out vbp vbcp vbcn vbn vbtp vbtn vswp vswn phase_a phase_b phase_an phase_bn
xchfold vdd vss dnl dnr dpl dpr cpl cpr cnl cnr phase_a phase_b phase_an phase_bn lr_chop_fold
xsum vdd vss dnl dnr dpl dpr ncopy fl_top fl_bot gp gn vbp vbcp vbcn cpl cpr cnl cnr lr_summing
.ends lr_core_chop

.subckt lr_chop_fold vdd vss dnl dnr dpl dpr cpl cpr cnl cnr phase_a phase_b phase_an phase_bn
xpa dnl phase_b cpl vdd sg13_hv_pmos w=16u l=0.5u ng=2
xpb dnr phase_b cpr vdd sg13_hv_pmos w=16u l=0.5u ng=2
xpc dnl phase_a cpr vdd sg13_hv_pmos w=16u l=0.5u ng=2
xpd dnr phase_a cpl vdd sg13_hv_pmos w=16u l=0.5u ng=2
xna dpl phase_bn cnl vss sg13_hv_nmos w=6u l=0.6u ng=2
xnb dpr phase_bn cnr vss sg13_hv_nmos w=6u l=0.6u ng=2
xnc dpl phase_an cnr vss sg13_hv_nmos w=6u l=0.6u ng=2
xnd dpr phase_an cnl vss sg13_hv_nmos w=6u l=0.6u ng=2
.ends lr_chop_fold

xdut vdd 0 inp out out ibias vdd_dig chop lr_amp_chop
.end
