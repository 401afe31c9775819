* stand-in for the simulated netlist of lr_amp_chop, for chop_noise_post.py
* the cascodes xpcl, xpcr, xncl and xncr have their gates on vbcp and vbcn
.subckt lr_summing vdd vss dnl dnr dpl dpr ncopy fl_top fl_bot gp gn vbp vbcp vbcn cpl cpr cnl cnr
xtl dnl vbp vdd vdd sg13_hv_pmos w=90u l=2u ng=10
xtr dnr vbp vdd vdd sg13_hv_pmos w=90u l=2u ng=10
xkd ncopy ncopy vdd vdd sg13_hv_pmos w=150u l=2u ng=10
xkl dnl ncopy vdd vdd sg13_hv_pmos w=150u l=2u ng=10
xkr dnr ncopy vdd vdd sg13_hv_pmos w=150u l=2u ng=10
xpcl fl_top vbcp cpl vdd sg13_hv_pmos w=240u l=0.4u ng=24
xpcr gp vbcp cpr vdd sg13_hv_pmos w=240u l=0.4u ng=24
xncl fl_bot vbcn cnl vss sg13_hv_nmos w=240u l=0.45u ng=24
xncr gn vbcn cnr vss sg13_hv_nmos w=240u l=0.45u ng=24
xbl dpl fl_bot vss vss sg13_hv_nmos w=90u l=2u ng=10
xbr dpr fl_bot vss vss sg13_hv_nmos w=90u l=2u ng=10
.ends lr_summing
