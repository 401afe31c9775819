* lr_summing: folded-cascode summing circuit
.subckt lr_summing vdd vss dnl dnr dpl dpr ncopy fl_top fl_bot gp gn vbp vbcp vbcn cpl cpr cnl cnr

* the cascodes' sources are ports of their own (cpl, cpr, cnl, cnr), so a fold chopper can sit between
* them and the fold nodes; lr_core joins them straight to dnl, dnr, dpl and dpr

* fixed top sources: i_b0 of 30 uA and the 2 uA of the nmos bleeds in lr_input, 0.25 V overdrive at tt to stay
* under 0.31 V at ff_hot, 3.5 um for the fold nodes' output resistance (iq reached 481 uA at tt with 4 um)
xtl dnl vbp vdd vdd sg13_hv_pmos w=180u l=3.5u ng=12
xtr dnr vbp vdd vdd sg13_hv_pmos w=180u l=3.5u ng=12

* half the nmos pair current from ncopy: up to 56 uA, sized wider than xtl to keep its vdsat in budget. They stay
* at 2 um, because their gates load ncopy, and at 3 um the model's settling time was 21 % off at tt
xkd ncopy ncopy vdd vdd sg13_hv_pmos w=150u l=2u ng=10
xkl dnl ncopy vdd vdd sg13_hv_pmos w=150u l=2u ng=10
xkr dnr ncopy vdd vdd sg13_hv_pmos w=150u l=2u ng=10

* pmos cascodes: wide and at the rated 0.5 um, so their gm keeps the pole at dnr well above the miller loop
* through gp
xpcl fl_top vbcp cpl vdd sg13_hv_pmos w=240u l=0.5u ng=24
xpcr gp vbcp cpr vdd sg13_hv_pmos w=240u l=0.5u ng=24

* nmos cascodes: 30 uA in weak inversion, wide and at the rated 0.6 um because dpr carries the pmos pair drains,
* and a slow pole there rings with the miller loop through gn (1 dB of gain margin at 30 um wide, 0.3 dB more at
* ff_cold from 240 um to 320 um)
xncl fl_bot vbcn cnl vss sg13_hv_nmos w=320u l=0.6u ng=32
xncr gn vbcn cnr vss sg13_hv_nmos w=320u l=0.6u ng=32

* bottom mirror: up to 100 uA near vss with the pmos bleeds, 340 um2 for 0.46 %. It stops at 2.75 um because its
* gates load fl_bot, and at 4 um that pole left 55.5 degrees of phase margin at ff_cold on the schematic
xbl dpl fl_bot vss vss sg13_hv_nmos w=123.75u l=2.75u ng=10
xbr dpr fl_bot vss vss sg13_hv_nmos w=123.75u l=2.75u ng=10

.ends lr_summing
