* lr_summing: folded-cascode summing circuit
.subckt lr_summing vdd vss dnl dnr dpl dpr ncopy fl_top fl_bot gp gn vbp vbcp vbcn cpl cpr cnl cnr

* the cascodes' sources are ports of their own (cpl, cpr, cnl, cnr), so a fold chopper can sit between
* them and the fold nodes; lr_core joins them straight to dnl, dnr, dpl and dpr

* fixed top sources: i_b0 of 30 uA, 0.25 V overdrive at tt to stay under 0.31 V at ff_hot, 180 um2 for 0.44 %
xtl dnl vbp vdd vdd sg13_hv_pmos w=90u l=2u ng=10
xtr dnr vbp vdd vdd sg13_hv_pmos w=90u l=2u ng=10

* half the nmos pair current from ncopy: up to 56 uA, sized wider than xtl to keep its vdsat in budget
xkd ncopy ncopy vdd vdd sg13_hv_pmos w=150u l=2u ng=10
xkl dnl ncopy vdd vdd sg13_hv_pmos w=150u l=2u ng=10
xkr dnr ncopy vdd vdd sg13_hv_pmos w=150u l=2u ng=10

* pmos cascodes: wide and short, so their gm keeps the pole at dnr well above the miller loop through gp
xpcl fl_top vbcp cpl vdd sg13_hv_pmos w=240u l=0.4u ng=24
xpcr gp vbcp cpr vdd sg13_hv_pmos w=240u l=0.4u ng=24

* nmos cascodes: 30 uA in weak inversion, wide and short because dpr carries the pmos pair drains,
* and a slow pole there rings with the miller loop through gn (1 dB of gain margin at 30 um wide)
xncl fl_bot vbcn cnl vss sg13_hv_nmos w=240u l=0.45u ng=24
xncr gn vbcn cnr vss sg13_hv_nmos w=240u l=0.45u ng=24

* bottom mirror: up to 87 uA near vss, 180 um2 at 2 um hold it to 0.67 %, 0.63 mV at the input
xbl dpl fl_bot vss vss sg13_hv_nmos w=90u l=2u ng=10
xbr dpr fl_bot vss vss sg13_hv_nmos w=90u l=2u ng=10

.ends lr_summing
