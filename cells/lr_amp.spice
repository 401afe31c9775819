* lr_amp: laurel-rail top cell
.subckt lr_amp vdd vss inp inn out ibias
xcore vdd vss inp inn out vbp vbcp vbcn vbn vbtp vbtn vswp vswn lr_core
xbias vdd vss ibias vbp vbcp vbcn vbn vbtp vbtn vswp vswn lr_bias
.ends lr_amp
