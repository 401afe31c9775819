laurel-rail open-loop output swing into 5 kOhm
.include cells/lr_amp.spice
.include cells/lr_core.spice
.include benches/reference.spice

.param vdd = 3.3
.csparam vdd_final = {vdd}

vdd vdd 0 {vdd}
emid mid 0 vdd 0 0.5
xref vdd ibias bench_reference

* differential drive about mid-supply, swept by vdiff
vdiff diff 0 0
epos srcp mid diff 0 0.5
eneg srcn mid diff 0 -0.5
rsrcp srcp inp 1k
rsrcn srcn inn 1k

xdut vdd 0 inp inn out ibias lr_amp

rload out mid 5k

.control
save v(out)
dc vdiff -100m 100m 5m
let out_high = vecmax(v(out))
let out_low = vecmin(v(out))
let gap_high_mv = (vdd_final - out_high) * 1e3
let gap_low_mv = out_low * 1e3
let rail_gap_mv = max(gap_high_mv, gap_low_mv)
print gap_high_mv gap_low_mv rail_gap_mv
.endc
.end
