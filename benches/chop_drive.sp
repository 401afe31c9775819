laurel-rail chopper drive, dead times, complement skew, fold chopper edges and supply currents at 250 kHz
.include cells/lr_chop_drive.spice
.include cells/lr_chop_in.spice
.include cells/lr_chop_fold.spice

.param vdd = 3.3
.param vdd_dig = 1.2
.csparam half = {vdd/2}
.csparam low = {0.1*vdd}
.csparam high = {0.9*vdd}
* a fold switch counts as conducting once its gate is 0.6 V beyond the fold node's rest voltage (vdd - 0.25 V
* at the top, 0.3 V at the bottom), the lowest constant-current threshold (100 nA x W/L) of the two switches
* at any corner, so the overlap is never underestimated
.csparam top_on = {vdd - 0.85}
.csparam bottom_on = 0.9

* vdd ramps from 0 V with the logic already up and chop low, which must give phase a
vdd vdd 0 pwl(0 0 1u {vdd})
vdig vdd_dig 0 {vdd_dig}
emid mid 0 vdd 0 0.5

* chop from the logic with 1 ns edges through 1 kOhm, first edge at 3 us
vchop chop_source 0 pulse(0 {vdd_dig} 3u 1n 1n {2u - 1n} 4u)
rchop chop_source chop 1k

xdut vdd 0 vdd_dig chop phase_a phase_b phase_an phase_bn fold_a fold_b fold_an fold_bn lr_chop_drive

* the choppers as load: inputs at mid-supply, fold nodes near their rest voltages, 30 uA in every path
xch1 vdd 0 mid mid pair_inp pair_inn phase_a phase_b phase_an phase_bn lr_chop_in
btop top 0 v = max(v(vdd) - 0.25, 0)
bbottom bottom 0 v = min(v(vdd), 0.3)
xch2 vdd 0 top top bottom bottom cpl cpr cnl cnr fold_a fold_b fold_an fold_bn lr_chop_fold
rcpl cpl 0 100k
rcpr cpr 0 100k
rcnl cnl top 100k
rcnr cnr top 100k

.control
save v(phase_a) v(phase_b) v(phase_an) v(phase_bn) v(fold_a) v(fold_b) v(fold_an) v(fold_bn) i(vdd) i(vdig)
tran 2n 15u

let t_end = time[length(time) - 1]
if t_end < 14.999u
  echo "Error: the transient stopped at $&t_end s"
  quit 1
end

* every measure is preset to -1 and checked, because a failed one keeps its old value

* start-up: the lower of phase_a and phase_b through the ramp, and the state before the first edge
let overlap = (v(phase_a) + v(phase_b) - abs(v(phase_a) - v(phase_b))) / 2
let start_overlap = -1
let start_a = -1
let start_b = -1
meas tran start_overlap max overlap from=0 to=2.9u
meas tran start_a find v(phase_a) at=2.9u
meas tran start_b find v(phase_b) at=2.9u
if start_overlap eq -1 or start_a eq -1 or start_b eq -1
  echo "Error: a start-up level is missing"
  quit 1
end

* 50 % crossings at the a-to-b edges (7 us, 11 us) and the b-to-a edge (9 us)
let a_fall = -1
let b_rise = -1
let an_rise = -1
let bn_fall = -1
let b_fall = -1
let a_rise = -1
let bn_rise = -1
let an_fall = -1
let a_fall_next = -1
meas tran a_fall when v(phase_a)=$&half fall=1 td=6.9u
meas tran b_rise when v(phase_b)=$&half rise=1 td=6.9u
meas tran an_rise when v(phase_an)=$&half rise=1 td=6.9u
meas tran bn_fall when v(phase_bn)=$&half fall=1 td=6.9u
meas tran b_fall when v(phase_b)=$&half fall=1 td=8.9u
meas tran a_rise when v(phase_a)=$&half rise=1 td=8.9u
meas tran bn_rise when v(phase_bn)=$&half rise=1 td=8.9u
meas tran an_fall when v(phase_an)=$&half fall=1 td=8.9u
meas tran a_fall_next when v(phase_a)=$&half fall=1 td=10.9u
foreach crossing a_fall b_rise an_rise bn_fall
  if $crossing < 6.9u or $crossing > 7.9u
    echo "Error: $crossing is missing at the a-to-b edge"
    quit 1
  end
end
foreach crossing b_fall a_rise bn_rise an_fall
  if $crossing < 8.9u or $crossing > 9.9u
    echo "Error: $crossing is missing at the b-to-a edge"
    quit 1
  end
end
if a_fall_next < 10.9u or a_fall_next > 11.9u
  echo "Error: a_fall_next is missing at the a-to-b edge"
  quit 1
end

* slowest 10 % to 90 % edge of the four outputs
let edge_max = 0
foreach node phase_a phase_b phase_an phase_bn
  let edge_rise = -1
  let edge_fall = -1
  meas tran edge_rise trig v($node) val=$&low rise=1 td=6.9u targ v($node) val=$&high rise=1 td=6.9u
  meas tran edge_fall trig v($node) val=$&high fall=1 td=6.9u targ v($node) val=$&low fall=1 td=6.9u
  if edge_rise <= 0 or edge_fall <= 0
    echo "Error: an edge of $node is missing"
    quit 1
  end
  if edge_rise > edge_max
    let edge_max = edge_rise
  end
  if edge_fall > edge_max
    let edge_max = edge_fall
  end
end

* fold chopper edges, 10 % to 90 % of each net's own settled levels
let ch2_edge_min = 1
let ch2_edge_max = 0
foreach node fold_a fold_b fold_an fold_bn
  let level_a = -1
  let level_b = -1
  meas tran level_a find v($node) at=6.9u
  meas tran level_b find v($node) at=8.9u
  if level_a eq -1 or level_b eq -1
    echo "Error: a settled level of $node is missing"
    quit 1
  end
  let swing = abs(level_a - level_b)
  if swing < half
    echo "Error: $node swings only $&swing V"
    quit 1
  end
  let fold_low = level_a + 0.1 * (level_b - level_a)
  let fold_high = level_a + 0.9 * (level_b - level_a)
  let edge_ab = -1
  let edge_ba = -1
  if level_a < level_b
    meas tran edge_ab trig v($node) val=$&fold_low rise=1 td=6.9u targ v($node) val=$&fold_high rise=1 td=6.9u
    meas tran edge_ba trig v($node) val=$&fold_high fall=1 td=8.9u targ v($node) val=$&fold_low fall=1 td=8.9u
  else
    meas tran edge_ab trig v($node) val=$&fold_low fall=1 td=6.9u targ v($node) val=$&fold_high fall=1 td=6.9u
    meas tran edge_ba trig v($node) val=$&fold_high rise=1 td=8.9u targ v($node) val=$&fold_low rise=1 td=8.9u
  end
  if edge_ab <= 0 or edge_ab > 100n or edge_ba <= 0 or edge_ba > 100n
    echo "Error: an edge of $node is missing"
    quit 1
  end
  foreach edge $&edge_ab $&edge_ba
    if $edge < ch2_edge_min
      let ch2_edge_min = $edge
    end
    if $edge > ch2_edge_max
      let ch2_edge_max = $edge
    end
  end
end

* fold chopper overlap at each edge, from the turn-on of the next path to the turn-off of the last one
let top_on_ab = -1
let top_off_ab = -1
let top_on_ba = -1
let top_off_ba = -1
let bottom_on_ab = -1
let bottom_off_ab = -1
let bottom_on_ba = -1
let bottom_off_ba = -1
meas tran top_on_ab when v(fold_a)=$&top_on fall=1 td=6.9u
meas tran top_off_ab when v(fold_b)=$&top_on rise=1 td=6.9u
meas tran top_on_ba when v(fold_b)=$&top_on fall=1 td=8.9u
meas tran top_off_ba when v(fold_a)=$&top_on rise=1 td=8.9u
meas tran bottom_on_ab when v(fold_an)=$&bottom_on rise=1 td=6.9u
meas tran bottom_off_ab when v(fold_bn)=$&bottom_on fall=1 td=6.9u
meas tran bottom_on_ba when v(fold_bn)=$&bottom_on rise=1 td=8.9u
meas tran bottom_off_ba when v(fold_an)=$&bottom_on fall=1 td=8.9u
foreach crossing top_on_ab top_off_ab bottom_on_ab bottom_off_ab
  if $crossing < 6.9u or $crossing > 7.9u
    echo "Error: fold crossing $crossing is missing at the a-to-b edge"
    quit 1
  end
end
foreach crossing top_on_ba top_off_ba bottom_on_ba bottom_off_ba
  if $crossing < 8.9u or $crossing > 9.9u
    echo "Error: fold crossing $crossing is missing at the b-to-a edge"
    quit 1
  end
end
let overlaps = vector(4)
let overlaps[0] = top_off_ab - top_on_ab
let overlaps[1] = top_off_ba - top_on_ba
let overlaps[2] = bottom_off_ab - bottom_on_ab
let overlaps[3] = bottom_off_ba - bottom_on_ba

* supply currents over three whole chop periods
let idd_avg = -1
let idig_avg = -1
meas tran idd_avg avg i(vdd) from=2.5u to=14.5u
meas tran idig_avg avg i(vdig) from=2.5u to=14.5u
if idd_avg eq -1 or idig_avg eq -1
  echo "Error: a supply current is missing"
  quit 1
end

let dead_ab_ns = (b_rise - a_fall) * 1e9
let dead_ba_ns = (a_rise - b_fall) * 1e9
let dead_skew_ns = abs(dead_ab_ns - dead_ba_ns)

let skew_an_ns = abs(an_rise - a_fall) * 1e9
if abs(an_fall - a_rise) * 1e9 > skew_an_ns
  let skew_an_ns = abs(an_fall - a_rise) * 1e9
end
let skew_bn_ns = abs(bn_fall - b_rise) * 1e9
if abs(bn_rise - b_fall) * 1e9 > skew_bn_ns
  let skew_bn_ns = abs(bn_rise - b_fall) * 1e9
end

* difference of the two phase lengths, which comes from the asymmetry of the input path
let length_skew_ns = abs((a_fall_next - a_rise) - (b_fall - b_rise)) * 1e9

let edge_ns = edge_max * 1e9
let ch2_edge_min_ns = ch2_edge_min * 1e9
let ch2_edge_max_ns = ch2_edge_max * 1e9
let ch2_overlap_ns = vecmax(overlaps) * 1e9
let ch2_overlap_min_ns = vecmin(overlaps) * 1e9
let idd_ua = -idd_avg * 1e6
let idig_ua = -idig_avg * 1e6

let start_overlap_mv = start_overlap * 1e3
let start_a_v = start_a
let start_b_mv = start_b * 1e3

print dead_ab_ns dead_ba_ns dead_skew_ns skew_an_ns skew_bn_ns length_skew_ns edge_ns idd_ua idig_ua
print start_overlap_mv start_a_v start_b_mv
print ch2_edge_min_ns ch2_edge_max_ns ch2_overlap_ns ch2_overlap_min_ns
.endc
.end
