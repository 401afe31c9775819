* lr_core: the drawn part of laurel-rail, without its bias generator
.subckt lr_core vdd vss inp inn out vbp vbcp vbcn vbn vbtp vbtn vswp vswn
xin vdd vss inp inn dnl dnr dpl dpr ncopy vbtp vbtn vswp vswn lr_input
xsum vdd vss dnl dnr dpl dpr ncopy fl_top fl_bot gp gn vbp vbcp vbcn dnl dnr dpl dpr lr_summing
xab vdd vss fl_top fl_bot gp gn vbp vbn lr_classab
xout vdd vss gp gn out dnr dpr lr_output
.ends lr_core
