laurel-rail output swing into 5 kOhm
.include cells/lr_amp.spice
.include cells/lr_core.spice
.include benches/reference.spice

.param vdd = 3.3
.csparam vdd_final = {vdd}

vdd vdd 0 {vdd}
emid mid 0 vdd 0 0.5
xref vdd ibias bench_reference

* linear swing: the follower loop holds the output at mid-supply plus vlevel for dc and is broken at inn for ac
vin src 0 {vdd/2}
rsrc src inp 1k
xdut vdd 0 inp inn out ibias lr_amp
rload out mid 5k
vlevel out level 0
lbreak level inn 1t
cbreak inn drive 1t
vdrive drive 0 dc 0 ac 1

* saturation: a second amplifier driven open loop by 100 mV about mid-supply
vdiff diff 0 0
epos srcp mid diff 0 0.5
eneg srcn mid diff 0 -0.5
rsrcp srcp sinp 1k
rsrcn srcn sinn 1k
xsat vdd 0 sinp sinn sout ibias2 lr_amp
xref2 vdd ibias2 bench_reference
rsload sout mid 5k

.control
save v(out) v(inn) v(sout)

dc vdiff -100m 100m 5m
let sat_high_mv = (vdd_final - vecmax(v(sout))) * 1e3
let sat_low_mv = vecmin(v(sout)) * 1e3
let sat_gap = max(sat_high_mv, sat_low_mv)
set sat_gap = $&sat_gap
setplot const
let sat_gap_mv = $sat_gap

* bisect the distance from each rail at which the open-loop gain at 1 Hz falls to 80 dB
let gap_mv = vector(2)
let side = 0
foreach sign 1 -1
  let inner = 0.6
  let outer = 0
  let step = 0
  while step < 9
    let gap = (inner + outer) / 2
    let level = $sign * (vdd_final / 2 - gap)
    alter vlevel dc = $&level
    ac lin 1 1 1
    let above = db(-v(out) / v(inn)) >= 80
    set gain_above = $&above
    setplot const
    if $gain_above
      let inner = gap
    else
      let outer = gap
    end
    let step = step + 1
    destroy all
  end
  if inner > 0.599
    echo "Error: the open-loop gain is under 80 dB 0.6 V from a rail"
    quit 1
  end
  let gap_mv[side] = inner * 1e3
  let side = side + 1
end

let linear_high_mv = gap_mv[0]
let linear_low_mv = gap_mv[1]
let rail_gap_mv = max(linear_high_mv, linear_low_mv)
print sat_gap_mv linear_high_mv linear_low_mv rail_gap_mv
.endc
.end
