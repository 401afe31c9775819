* lr_core_chop: lr_core with the input and fold choppers
.subckt lr_core_chop vdd vss inp inn out vbp vbcp vbcn vbn vbtp vbtn vswp vswn phase_a phase_b phase_an phase_bn fold_a fold_b fold_an fold_bn
xchin vdd vss inp inn pair_inp pair_inn phase_a phase_b phase_an phase_bn lr_chop_in
xin vdd vss pair_inp pair_inn dnl dnr dpl dpr ncopy vbtp vbtn vswp vswn lr_input
xchfold vdd vss dnl dnr dpl dpr cpl cpr cnl cnr fold_a fold_b fold_an fold_bn lr_chop_fold
xsum vdd vss dnl dnr dpl dpr ncopy fl_top fl_bot gp gn vbp vbcp vbcn cpl cpr cnl cnr lr_summing
xab vdd vss fl_top fl_bot gp gn vbp vbn lr_classab
xout vdd vss gp gn out cpr cnr lr_output
.ends lr_core_chop
