laurel-rail chopped variant, input noise of the follower in phase a, for the chopped estimate
.include cells/lr_amp_chop.spice
.include cells/lr_core_chop.spice
.include benches/reference.spice

* gmin stepping never finds the chopper drive's state and is skipped; where source stepping fails too, ngspice
* settles the operating point in time with its sources ramped over 2 us (the optran command), and the post
* checks the state
.option gminsteps=0

.param vdd = 3.3
.param vdd_dig = 1.2

* noise analysis does not run under the KLU solver
.option sparse

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
emid mid 0 vdd 0 0.5
xref vdd ibias bench_reference

* chop low, phase a, for the operating point and the noise
* the transient of the fold chopper's overlap goes to phase b at 50 ns and back at 250 ns
vchop chop_src 0 dc 0 pulse(0 {vdd_dig} 50n 1n 1n 200n 10u)
rchop chop_src chop 1k

* the noise is referred to inp itself: through 1 kOhm the input capacitor would low-pass the input at 4 MHz and
* inflate the input-referred density at the chop harmonics that the estimate folds down
vin src 0 {vdd/2} ac 1
rsrc src inp 1 noisy=0

xdut vdd 0 inp out out ibias vdd_dig chop lr_amp_chop

rload out mid 5k
cload out mid 50p

* forcing sources on the fold nodes, the cascodes' sources and the cascodes' drains, each through a resistor
* of 1e15 Ohm that the sweeps lower to 1 mOhm once the sources are set to the operating point
vforce_dnl force_dnl 0 0
rforce_dnl force_dnl xdut.xcore.dnl 1e15 noisy=0
vforce_dnr force_dnr 0 0
rforce_dnr force_dnr xdut.xcore.dnr 1e15 noisy=0
vforce_dpl force_dpl 0 0
rforce_dpl force_dpl xdut.xcore.dpl 1e15 noisy=0
vforce_dpr force_dpr 0 0
rforce_dpr force_dpr xdut.xcore.dpr 1e15 noisy=0
vforce_cpl force_cpl 0 0
rforce_cpl force_cpl xdut.xcore.cpl 1e15 noisy=0
vforce_cpr force_cpr 0 0
rforce_cpr force_cpr xdut.xcore.cpr 1e15 noisy=0
vforce_cnl force_cnl 0 0
rforce_cnl force_cnl xdut.xcore.cnl 1e15 noisy=0
vforce_cnr force_cnr 0 0
rforce_cnr force_cnr xdut.xcore.cnr 1e15 noisy=0
vforce_fl_top force_fl_top 0 0
rforce_fl_top force_fl_top xdut.xcore.fl_top 1e15 noisy=0
vforce_gp force_gp 0 0
rforce_gp force_gp xdut.xcore.gp 1e15 noisy=0
vforce_fl_bot force_fl_bot 0 0
rforce_fl_bot force_fl_bot xdut.xcore.fl_bot 1e15 noisy=0
vforce_gn force_gn 0 0
rforce_gn force_gn xdut.xcore.gn 1e15 noisy=0

.control
optran 1 0 1 10n 10u 2u
op
let op_error_mv = abs(v(out) - v(src)) * 1e3
print op_error_mv

* the default chop rate, clk/32 of 8 MHz
let fchop_hz = 250e3
print fchop_hz
noise v(out) vin dec 20 1 100meg 1
setplot noise1
write chop_noise.raw all

* the fold chopper's overlap from one chop period of the whole follower
tran 0.1n 400n 0 2n
write chop_overlap.raw v(xdut.fold_a) v(xdut.fold_b) v(xdut.fold_an) v(xdut.fold_bn)
let stop = time[length(time) - 1]
if stop < 399.96n
  echo "Error: the transient stopped at $&stop s"
  quit 1
end

* every forced net held at its operating point, then each fold node and cascode source swept around it
foreach net dnl dnr dpl dpr cpl cpr cnl cnr fl_top gp fl_bot gn
  let level = op1.v(xdut.xcore.$net)
  alter vforce_$net dc = $&level
  alter rforce_$net = 1m
end
foreach net dnl dnr dpl dpr cpl cpr cnl cnr
  let level = op1.v(xdut.xcore.$net)
  let low = level - 10m
  let high = level + 10m
  dc vforce_$net $&low $&high 5m
  write fold_sweep_{$net}.raw i(vforce_dnl) i(vforce_dnr) i(vforce_dpl) i(vforce_dpr) i(vforce_cpl) i(vforce_cpr) i(vforce_cnl) i(vforce_cnr) i(vforce_fl_top) i(vforce_gp) i(vforce_fl_bot) i(vforce_gn)
end
.endc
.end
