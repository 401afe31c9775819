* lr_input: complementary input pairs with current switches
.subckt lr_input vdd vss inp inn dnl dnr dpl dpr ncopy vbtp vbtn vswp vswn

* nmos main pair: 120 um2 a device holds its own offset to 0.9 mV, w/l 120 for gm/id near 15 at 125 C
xn1 dnl inn sn vss sg13_hv_nmos w=120u l=1u ng=12
xn2 dnr inp sn vss sg13_hv_nmos w=120u l=1u ng=12

* nmos boost pair: equal to the main pair, so gm follows the boost current at any inversion level
xnb1 dnl inn snb vss sg13_hv_nmos w=120u l=1u ng=12
xnb2 dnr inp snb vss sg13_hv_nmos w=120u l=1u ng=12

* pmos main pair: 80 um2 against the 50 um2 offset bound, in its own well to keep vt low near vss
xp1 dpl inn sp sp sg13_hv_pmos w=160u l=0.5u ng=16
xp2 dpr inp sp sp sg13_hv_pmos w=160u l=0.5u ng=16

* pmos boost pair
xpb1 dpl inn spb spb sg13_hv_pmos w=160u l=0.5u ng=16
xpb2 dpr inp spb spb sg13_hv_pmos w=160u l=0.5u ng=16

* fixed tails: 50 uA each, 0.3 V overdrive, 2 um for output resistance
xtn sn vbtn vss vss sg13_hv_nmos w=25u l=2u ng=4
xtp sp vbtp vdd vdd sg13_hv_pmos w=68u l=2u ng=8

* current switches: same size as a pair device, so the hand-over is centred on vswn and vswp
xswn swn vswn sn vss sg13_hv_nmos w=120u l=1u ng=12
xswp swp vswp sp sp sg13_hv_pmos w=160u l=0.5u ng=16

* nmos switch current into the pmos boost tail, 1:1 (1.1:1 left the ugf plateau near vss 12 % above the one near vdd at ff_cold)
xmsd swn swn vdd vdd sg13_hv_pmos w=68u l=2u ng=8
xmsb spb swn vdd vdd sg13_hv_pmos w=68u l=2u ng=8

* pmos switch current into the nmos boost tail, 1:1 like the pmos boost; the fitted gm_in plateaus then sit 9 % to
* 10 % below mid-supply near vss and 7 % to 12 % above it near vdd over the corners (doc/model_parameters.rst)
xmpd swp swp vss vss sg13_hv_nmos w=25u l=2u ng=4
xmpb snb swp vss vss sg13_hv_nmos w=25u l=2u ng=4

* half the nmos pair current into ncopy: half tail, plus half boost, less half own switch
xkt ncopy vbtn vss vss sg13_hv_nmos w=12.5u l=2u ng=2
xkb ncopy swp vss vss sg13_hv_nmos w=12.5u l=2u ng=2
xks ncopy swn vdd vdd sg13_hv_pmos w=34u l=2u ng=4

.ends lr_input
