* lr_amp_chop: laurel-rail with the input and fold choppers
.subckt lr_amp_chop vdd vss inp inn out ibias vdd_dig chop
xcore vdd vss inp inn out vbp vbcp vbcn vbn vbtp vbtn vswp vswn phase_a phase_b phase_an phase_bn fold_a fold_b fold_an fold_bn lr_core_chop
xbias vdd vss ibias vbp vbcp vbcn vbn vbtp vbtn vswp vswn lr_bias
xdrive vdd vss vdd_dig chop phase_a phase_b phase_an phase_bn fold_a fold_b fold_an fold_bn lr_chop_drive
.ends lr_amp_chop
