laurel-rail output stage alone, Miller capacitance
.param vdd = 3.3

vdd vdd 0 {vdd}

* gates at rest and the output held at mid-supply, so the output pair carries its quiescent current
vgp gp 0 {vdd - 0.7}
vgn gn 0 0.7
vout out 0 {vdd/2} ac 1
vcp cp 0 {vdd - 0.25}
vcn cn 0 0.3

xdut vdd 0 gp gn out cp cn lr_output

.control
save i(vcp) i(vcn)
ac lin 1 1meg 1meg
let cc_p_pf = mag(i(vcp)) / (2 * pi * 1e6) * 1e12
let cc_n_pf = mag(i(vcn)) / (2 * pi * 1e6) * 1e12
print cc_p_pf cc_n_pf
.endc
.end
