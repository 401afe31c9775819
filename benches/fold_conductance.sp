laurel-rail chopped variant, output conductance of the fold nodes in phase a and the fold chopper's overlap
.include cells/lr_amp_chop.spice
.include cells/lr_core_chop.spice
.include benches/reference.spice

* gmin stepping never finds the chopper drive's state and is skipped; where source stepping fails, and at the cold
* corners without it, ngspice settles the operating point in time with its sources ramped over 2 us (the optran
* command), and the bench checks the state
.option gminsteps=0

.param vdd = 3.3
.param vdd_dig = 1.2
.param vicm = {vdd/2}

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
emid mid 0 vdd 0 0.5
xref vdd ibias bench_reference

* chop low, phase a, at the operating point
* the transient goes to phase b at 50 ns and back at 250 ns
vchop chop_src 0 dc 0 pulse(0 {vdd_dig} 50n 1n 1n 200n 10u)
rchop chop_src chop 1k

vin src 0 {vicm}
rsrc src inp 1k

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

* benches/fold_conductance.py replaces this section with one that writes the fold chopper's gates
.control
op
.endc
.end
