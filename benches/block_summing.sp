laurel-rail summing circuit alone, branch current at rest
.include cells/lr_bias.spice
.include benches/reference.spice

.param vdd = 3.3
.param pair = 25u

vdd vdd 0 {vdd}
xref vdd ibias bench_reference
xbias vdd 0 ibias vbp vbcp vbcn vbn vbtp vbtn vswp vswn lr_bias

* the input pairs at mid-supply: each drain carries half its 50 uA tail, and ncopy half the nmos pair. The
* drain cascodes add their bleeds, 2 uA from each of dnl and dnr and 12 uA into each of dpl and dpr
idnl dnl 0 {pair + 2u}
idnr dnr 0 {pair + 2u}
idpl vdd dpl {pair + 12u}
idpr vdd dpr {pair + 12u}
incopy ncopy 0 {pair}

xdut vdd 0 dnl dnr dpl dpr ncopy fl_top fl_bot gp gn vbp vbcp vbcn dnl dnr dpl dpr lr_summing

* the class-AB control and its floating copy, each held at the amplifier's gate-to-gate drop at rest at tt
* (1.91 V, held as 1.9 V) at every corner; the cascodes' output resistance makes the current insensitive to it
vctrl gp gn 1.9
vfloat fl_top fl_bot 1.9

.control
save i(vctrl) i(vfloat)
op
let branch_ua = i(vctrl) * 1e6
let left_ua = i(vfloat) * 1e6
print branch_ua left_ua
.endc
.end
