laurel-rail model characterisation, summing circuit, class-AB control and output stage

.include benches/reference.spice

.param vdd = 3.3
.param vset = {vdd/2}
.param g_dnl = 0
.param g_dnr = 0
.param g_dpl = 0
.param g_dpr = 0
.param rise_dnl = 0
.param rise_dnr = 0
.param rise_dpl = 0
.param rise_dpr = 0
.param fall_dnl = 0
.param fall_dnr = 0
.param fall_dpl = 0
.param fall_dpr = 0
.csparam vdd_final = {vdd}

vdd vdd 0 {vdd}
emid mid 0 vdd 0 0.5
xref vdd ibias bench_reference
xbias vdd 0 ibias vbp vbcp vbcn vbn vbtp vbtn vswp vswn lr_bias

* the input stage rests with both inputs at mid-supply and loads the fold nodes as in the amplifier
vin src 0 {vdd/2}
rsrcp src inp 1k
rsrcn src inn 1k
xin vdd 0 inp inn dnl dnr dpl dpr ncopy vbtp vbtn vswp vswn lr_input
xsum vdd 0 dnl dnr dpl dpr ncopy fl_top fl_bot gp gn vbp vbcp vbcn dnl dnr dpl dpr lr_summing
xab vdd 0 fl_top fl_bot gp gn vbp vbn lr_classab
xout vdd 0 gp gn out dnr dpr lr_output

rload out mid 5k
cload out mid 50p

* the pairs' signal currents, from the input stage's own transconductances at mid-supply
vsign sign 0 dc 0 ac 1
vsigp sigp 0 dc 0 ac 1
gnl 0 dnl sign 0 {g_dnl}
gnr 0 dnr sign 0 {g_dnr}
gpl 0 dpl sigp 0 {g_dpl}
gpr 0 dpr sigp 0 {g_dpr}

* fully steered pairs: the change of each fold-node current at a difference of 1 V of either sign
vkick kick 0 pwl(0 0 1 0)
bnl 0 dnl i = v(kick) > 0 ? v(kick) * rise_dnl : -v(kick) * fall_dnl
bnr 0 dnr i = v(kick) > 0 ? v(kick) * rise_dnr : -v(kick) * fall_dnr
bpl 0 dpl i = v(kick) > 0 ? v(kick) * rise_dpl : -v(kick) * fall_dpl
bpr 0 dpr i = v(kick) > 0 ? v(kick) * rise_dpr : -v(kick) * fall_dpr

* a current into dnr holds the output near vset for dc only; the 1 F capacitor freezes it in transient
vset set 0 {vset}
rhold out held 1g
chold held 0 1
ghold 0 dnr held set 10u

.control
save v(out)

* open-loop gain and phase at vset = mid-supply through each pair's path
alter @vsigp[acmag] = 0
ac dec 40 1 1g
write stage_ac_n.raw v(out)
alter @vsigp[acmag] = 1
alter @vsign[acmag] = 0
ac dec 40 1 1g
write stage_ac_p.raw v(out)
alter @vsign[acmag] = 1

* open-loop gain at 10 Hz with the output held near each rail; the hold leaves up to 30 mV of error,
* so each point is printed at the output's own operating point, never at vset
foreach offset 0.4 0.3 0.2 0.15 0.1 0.07 0.05
  let level = vdd_final - $offset
  set level = $&level
  foreach target $level $offset
    alter vset dc = $target
    op
    let held = v(out)
    set held = $&held
    ac lin 1 10 10
    let rail_gain = mag(v(out))
    echo rail_point $held $&rail_gain
  end
end

* slewing from the step's start levels, the pairs fully steered 10 ns after 100 ns
let level = vdd_final / 2 - 0.5
alter vset dc = $&level
alter @vkick[pwl] = [ 0 0 100n 0 110n 1 ]
tran 0.5n 500n 0 1n
write stage_rise.raw v(out)
let level = vdd_final / 2 + 0.5
alter vset dc = $&level
alter @vkick[pwl] = [ 0 0 100n 0 110n -1 ]
tran 0.5n 500n 0 1n
write stage_fall.raw v(out)
.endc
.end
