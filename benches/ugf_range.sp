laurel-rail unity-gain frequency over the input common-mode range
.include cells/lr_amp.spice
.include cells/lr_core.spice
.include benches/reference.spice

.param vdd = 3.3
.csparam vicm_low = 0.2
.csparam vicm_high = {vdd - 0.2}

vdd vdd 0 {vdd}
emid mid 0 vdd 0 0.5
xref vdd ibias bench_reference

vin src 0 {vdd/2}
rsrc src inp 1k

xdut vdd 0 inp inn out ibias lr_amp

rload out mid 5k
cload out mid 50p

* loop broken at the inverting input, closed for DC
lbreak out inn 1t
cbreak inn drive 1t
vdrive drive 0 dc 0 ac 1

* at ss_cold a few operating points inside the pair hand-overs fail gmin and source stepping and
* come back as a dead state; 100 GOhm from every node to ground lets them converge
.option rshunt=1e11

.control
save v(out) v(inn)

* 57 points, so each pair hand-over, about 0.2 V wide, holds several
let points = 57
let index = 0
unset appendwrite
while index < points
  let vicm = vicm_low + index * (vicm_high - vicm_low) / (points - 1)
  alter vin dc = $&vicm
  ac dec 40 10k 100meg
  let loop_gain = -v(out) / v(inn)
  write ugf_range.raw loop_gain
  set appendwrite
  let index = index + 1
end
.endc
.end
