laurel-rail chopper switches, on resistance in a static phase
.include cells/lr_chop_in.spice
.include cells/lr_chop_fold.spice
.include cells/lr_chop_drive.spice

.param vdd = 3.3
.param vdd_dig = 1.2
.param vicm = {vdd/2}
.param phase = 0

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
vchop chop_src 0 {phase * vdd_dig}
rchop chop_src chop 1k
xdrive vdd 0 vdd_dig chop phase_a phase_b phase_an phase_bn fold_a fold_b fold_an fold_bn lr_chop_drive

* ch1: 10 uA through the conducting gate of each input, the pair side otherwise open
vinp inp 0 {vicm}
vinn inn 0 {vicm}
ipinp pair_inp 0 10u
ipinn pair_inn 0 10u
xch1 vdd 0 inp inn pair_inp pair_inn phase_a phase_b phase_an phase_bn lr_chop_in

* ch2: the fold nodes at their rest voltages, 30 uA into each cascode source
vdnl dnl 0 {vdd - 0.25}
vdnr dnr 0 {vdd - 0.25}
vdpl dpl 0 0.3
vdpr dpr 0 0.3
icpl cpl 0 30u
icpr cpr 0 30u
icnl 0 cnl 30u
icnr 0 cnr 30u
xch2 vdd 0 dnl dnr dpl dpr cpl cpr cnl cnr fold_a fold_b fold_an fold_bn lr_chop_fold

.control
op

* the worse of the two paths of each kind
let ch1_ohm = abs(v(inp) - v(pair_inp)) / 10u
if abs(v(inn) - v(pair_inn)) / 10u > ch1_ohm
  let ch1_ohm = abs(v(inn) - v(pair_inn)) / 10u
end
let drops = vector(4)
let drops[0] = abs(v(dnl) - v(cpl))
let drops[1] = abs(v(dnr) - v(cpr))
let drops[2] = abs(v(dpl) - v(cnl))
let drops[3] = abs(v(dpr) - v(cnr))
let ch2_ohm = vecmax(drops) / 30u
print ch1_ohm ch2_ohm
.endc
.end
