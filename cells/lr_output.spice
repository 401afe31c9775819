* lr_output: common-source output pair with cascoded miller capacitors
.subckt lr_output vdd vss gp gn out cp cn

* vdsat near 0.15 V at 0.5 mA, so 5 kOhm still leaves gain 0.2 V from a rail
xmp out gp vdd vdd sg13_hv_pmos w=900u l=0.5u ng=90
xmn out gn vss vss sg13_hv_nmos w=450u l=0.6u ng=50

* 6.1 pF each at 1.5 fF/um2: midway between the falling-edge settling jumps of the extracted core, at 5.25 to
* 5.75 pF (ff_hot, tt) and near 6.6 pF (ss_hot), see the settling study on the extracted leaves
xccp out cp cap_cmim w=63.77u l=63.77u
xccn out cn cap_cmim w=63.77u l=63.77u

.ends lr_output
