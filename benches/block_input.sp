laurel-rail input stage alone, transconductance at mid-supply
.include cells/lr_bias.spice
.include benches/reference.spice

.param vdd = 3.3

vdd vdd 0 {vdd}
xref vdd ibias bench_reference
xbias vdd 0 ibias vbp vbcp vbcn vbn vbtp vbtn vswp vswn lr_bias

* both inputs at mid-supply through the source resistance, driven in antiphase
vinp srcp 0 {vdd/2} ac 0.5
vinn srcn 0 {vdd/2} ac -0.5
rsrcp srcp inp 1k
rsrcn srcn inn 1k

xdut vdd 0 inp inn dnl dnr dpl dpr ncopy vbtp vbtn vswp vswn lr_input

* the summing circuit's cascode sources hold the fold nodes, and its diode takes ncopy
vdnl dnl 0 {vdd - 0.25}
vdnr dnr 0 {vdd - 0.25}
vdpl dpl 0 0.3
vdpr dpr 0 0.3
vncopy ncopy 0 {vdd - 0.9}

.control
save i(vdnl) i(vdnr) i(vdpl) i(vdpr)
ac lin 1 100k 100k
let gm_n = mag(i(vdnl) - i(vdnr))
let gm_p = mag(i(vdpl) - i(vdpr))
let gm_us = (gm_n + gm_p) * 1e6
print gm_us
.endc
.end
