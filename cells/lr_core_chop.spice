* lr_core_chop: lr_core with the input and fold choppers
.subckt lr_core_chop vdd vss inp inn out vbp vbcp vbcn vbn vbtp vbtn vswp vswn phase_a phase_b phase_an phase_bn fold_a fold_b fold_an fold_bn
xchin vdd vss inp inn pair_inp pair_inn phase_a phase_b phase_an phase_bn lr_chop_in
xin vdd vss pair_inp pair_inn dnl dnr dpl dpr ncopy vbtp vbtn vswp vswn lr_input
xchfold vdd vss dnl dnr dpl dpr cpl cpr cnl cnr fold_a fold_b fold_an fold_bn lr_chop_fold
xsum vdd vss dnl dnr dpl dpr ncopy fl_top fl_bot gp gn vbp vbcp vbcn cpl cpr cnl cnr lr_summing
xab vdd vss fl_top fl_bot gp gn vbp vbn lr_classab
xout vdd vss gp gn out cpr cnr lr_output

* input capacitor, 40 pF: inp as stiff as the output on the edges' time scale, so the input chopper's charge
* splits alike on both sides whatever the source
xcin1 inp vss cap_cmim w=81.6u l=81.6u
xcin2 inp vss cap_cmim w=81.6u l=81.6u
xcin3 inp vss cap_cmim w=81.6u l=81.6u
xcin4 inp vss cap_cmim w=81.6u l=81.6u
.ends lr_core_chop
