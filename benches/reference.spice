* bench reference current for the ibias pin
.subckt bench_reference vdd ibias iref=10u rout=5meg vknee=0.1 vnominal=2
* the current folds to zero with its headroom, so it also collapses while vdd ramps from 0 V
bref vdd ibias i = tanh((v(vdd) - v(ibias)) / vknee) * (iref + (v(vdd) - v(ibias) - vnominal) / rout)
cout ibias 0 1p
.ends bench_reference
