* lr_chop_in: input chopper CH1, break-before-make transmission gates
.subckt lr_chop_in vdd vss inp inn pair_inp pair_inn phase_a phase_b phase_an phase_bn

* phase a straight: 240 Ohm worst at ss_hot (the pmos alone carries the top of the range), 300 Ohm allowed
xna inp phase_a pair_inp vss sg13_hv_nmos w=30u l=0.6u ng=4
xpa inp phase_an pair_inp vdd sg13_hv_pmos w=80u l=0.5u ng=8
xnb inn phase_a pair_inn vss sg13_hv_nmos w=30u l=0.6u ng=4
xpb inn phase_an pair_inn vdd sg13_hv_pmos w=80u l=0.5u ng=8

* phase b crossed
xnc inp phase_b pair_inn vss sg13_hv_nmos w=30u l=0.6u ng=4
xpc inp phase_bn pair_inn vdd sg13_hv_pmos w=80u l=0.5u ng=8
xnd inn phase_b pair_inp vss sg13_hv_nmos w=30u l=0.6u ng=4
xpd inn phase_bn pair_inp vdd sg13_hv_pmos w=80u l=0.5u ng=8

* half-size dummies on the pair side, each clocked against the switch it serves, so the channel charge
* that a switch leaves on the pair gate at its edge is taken back there and not drawn through the source
xdna pair_inp phase_an pair_inp vss sg13_hv_nmos w=15u l=0.6u ng=2
xdpa pair_inp phase_a pair_inp vdd sg13_hv_pmos w=40u l=0.5u ng=4
xdnd pair_inp phase_bn pair_inp vss sg13_hv_nmos w=15u l=0.6u ng=2
xdpd pair_inp phase_b pair_inp vdd sg13_hv_pmos w=40u l=0.5u ng=4
xdnb pair_inn phase_an pair_inn vss sg13_hv_nmos w=15u l=0.6u ng=2
xdpb pair_inn phase_a pair_inn vdd sg13_hv_pmos w=40u l=0.5u ng=4
xdnc pair_inn phase_bn pair_inn vss sg13_hv_nmos w=15u l=0.6u ng=2
xdpc pair_inn phase_b pair_inn vdd sg13_hv_pmos w=40u l=0.5u ng=4

* wire loads
xw1 pair_inp vss cparasitic c=20f
xw2 pair_inn vss cparasitic c=20f
.ends lr_chop_in
