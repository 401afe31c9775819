laurel-rail class-AB control alone, output quiescent current
.include cells/lr_bias.spice
.include benches/reference.spice

.param vdd = 3.3
.param branch = 30u

vdd vdd 0 {vdd}
xref vdd ibias bench_reference
xbias vdd 0 ibias vbp vbcp vbcn vbn vbtp vbtn vswp vswn lr_bias

* the summing branches at rest: 30 uA into each top end and out of each bottom end; the amplifier's loop
* sets the common mode of the gates, so here the bottom of the right branch servos the output to mid-supply
itop vdd gp {branch}
bbot gn 0 i = {branch} - 1m * (v(out) - {vdd/2})
iftop vdd fl_top {branch}
ifbot fl_bot 0 {branch}

xdut vdd 0 fl_top fl_bot gp gn vbp vbn lr_classab

* its load, the output pair into 5 kOhm to mid-supply, with the current taken at the output's vss pin
xout vdd out_vss gp gn out cp cn lr_output
viq out_vss 0 0
vmid mid 0 {vdd/2}
rload out mid 5k
vcp cp 0 {vdd - 0.25}
vcn cn 0 0.3

.control
save i(viq) v(out)
op
let iq_ua = abs(i(viq)) * 1e6
let out_v = v(out)
print iq_ua out_v
.endc
.end
