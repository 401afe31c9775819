* lr_input: complementary input pairs with current switches
.subckt lr_input vdd vss inp inn dnl dnr dpl dpr ncopy vbtp vbtn vswp vswn

* nmos main pair: 120 um2 a device holds its own offset to 0.9 mV, w/l 120 for gm/id near 15 at 125 C
xn1 anl inn sn vss sg13_hv_nmos w=120u l=1u ng=12
xn2 anr inp sn vss sg13_hv_nmos w=120u l=1u ng=12

* nmos boost pair: equal to the main pair, so gm follows the boost current at any inversion level
xnb1 anl inn snb vss sg13_hv_nmos w=120u l=1u ng=12
xnb2 anr inp snb vss sg13_hv_nmos w=120u l=1u ng=12

* pmos main pair: 80 um2 against the 50 um2 offset bound, in its own well to keep vt low near vss
xp1 apl inn sp sp sg13_hv_pmos w=160u l=0.5u ng=16
xp2 apr inp sp sp sg13_hv_pmos w=160u l=0.5u ng=16

* pmos boost pair
xpb1 apl inn spb spb sg13_hv_pmos w=160u l=0.5u ng=16
xpb2 apr inp spb spb sg13_hv_pmos w=160u l=0.5u ng=16

* nmos drain cascodes, gates on vdd: main and boost current at 0.6 of the pair's current density, so the pair
* keeps 0.1 V above its vdsat at vdd - 0.2 V
xcn1 dnl vdd anl vss sg13_hv_nmos w=240u l=0.6u ng=24
xcn2 dnr vdd anr vss sg13_hv_nmos w=240u l=0.6u ng=24

* pmos drain cascodes, gates on vss, each in a well of its own source to keep its vsg low at 0.2 V
xcp1 dpl vss apl apl sg13_hv_pmos w=320u l=0.5u ng=32
xcp2 dpr vss apr apr sg13_hv_pmos w=320u l=0.5u ng=32

* bleeds through the drain cascodes, so that a pair drain stays inside the rails while its pair is off: 2 uA
* into vss, and 12 uA from vdd, which holds apl and apr 0.3 V above vss at ff_hot
xbn1 anl vbtn vss vss sg13_hv_nmos w=2u l=4u ng=2
xbn2 anr vbtn vss vss sg13_hv_nmos w=2u l=4u ng=2
xbp1 apl vbtp vdd vdd sg13_hv_pmos w=16.32u l=2u ng=2
xbp2 apr vbtp vdd vdd sg13_hv_pmos w=16.32u l=2u ng=2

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
