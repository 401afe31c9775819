* bench copy of lr_amp and lr_core with 0 V sources in the block pins that benches measure
* the drawn leaves are extracted with renumbered devices, so currents are taken at pins, never at devices
.subckt probed_amp vdd vss inp inn out ibias
xin vdd vss inp inn in_dnl in_dnr in_dpl in_dpr ncopy vbtp vbtn vswp vswn lr_input
vdnl in_dnl dnl 0
vdnr in_dnr dnr 0
vdpl in_dpl dpl 0
vdpr in_dpr dpr 0
xsum vdd vss dnl dnr dpl dpr ncopy fl_top fl_bot gp gn vbp vbcp vbcn dnl dnr dpl dpr lr_summing

* control current: xcp and xcn are the only paths from gp into lr_classab
xab vdd vss fl_top fl_bot ab_gp gn vbp vbn lr_classab
vctrl gp ab_gp 0

* quiescent current: the output caps carry no dc, so the vss pin of lr_output carries the nmos drain current
xout vdd out_vss gp gn out dnr dpr lr_output
viq out_vss vss 0

xbias vdd vss ibias vbp vbcp vbcn vbn vbtp vbtn vswp vswn lr_bias
.ends probed_amp
