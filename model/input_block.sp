laurel-rail model characterisation, input stage alone
.include cells/lr_bias.spice
.include benches/reference.spice

.param vdd = 3.3
.csparam vdd_final = {vdd}

vdd vdd 0 {vdd}
xref vdd ibias bench_reference
xbias vdd 0 ibias vbp vbcp vbcn vbn vbtp vbtn vswp vswn lr_bias

* common mode and difference, split symmetrically onto the inputs through the source resistance
vcm cm 0 {vdd/2}
vdiff diff 0 0 ac 1
binp srcp 0 v = v(cm) + v(diff) / 2
binn srcn 0 v = v(cm) - v(diff) / 2
rsrcp srcp inp 1k
rsrcn srcn inn 1k

xdut vdd 0 inp inn dnl dnr dpl dpr ncopy vbtp vbtn vswp vswn lr_input

* the summing circuit's cascode sources hold the fold nodes at their rest voltages
vdnl dnl 0 {vdd - 0.25}
vdnr dnr 0 {vdd - 0.25}
vdpl dpl 0 0.3
vdpr dpr 0 0.3
vncopy ncopy 0 {vdd - 0.9}

.control
save i(vdnl) i(vdnr) i(vdpl) i(vdpr)

* transconductance of each fold node against the common mode, from two sweeps 2 mV apart
let step = vdd_final / 160
alter vdiff dc = 1m
dc vcm 0 $&vdd_final $&step
alter vdiff dc = -1m
dc vcm 0 $&vdd_final $&step
alter vdiff dc = 0
dc vcm 0 $&vdd_final $&step
write input_cm.raw dc1.all dc2.all dc3.all

* fold-node currents against the difference at mid-supply, out to the pairs' full steering
alter vcm dc = $&vdd_final / 2
dc vdiff -1 1 10m
write input_diff.raw dc4.all

* each pair's transadmittance at mid-supply, whose lag adds to its path through the summing circuit
ac dec 10 100k 100meg
write input_ac.raw i(vdnl) i(vdnr) i(vdpl) i(vdpr)
.endc
.end
