* fold nodes of known conductance for the fold conductance measurement

* each fold node has its load to a rail, an on switch to its phase-a cascode source and an off switch to the
* other, and each cascode is a transconductance from its source to its drain against a fixed gate
.param gload_dn = 7u
.param gload_dp = 10u
.param ron_dn = 400
.param ron_dp = 350
.param gm_p = 890u
.param gm_n = 1030u

vforce_dnl dnl 0 3.05
vforce_dnr dnr 0 3.05
vforce_dpl dpl 0 0.3
vforce_dpr dpr 0 0.3
vforce_cpl cpl 0 3.04
vforce_cpr cpr 0 3.04
vforce_cnl cnl 0 0.31
vforce_cnr cnr 0 0.31
vforce_fl_top fl_top 0 2.6
vforce_gp gp 0 2.6
vforce_fl_bot fl_bot 0 0.75
vforce_gn gn 0 0.7
vtop top 0 3.3
vgate_p gate_p 0 2.35
vgate_n gate_n 0 0.95

gldnl dnl 0 dnl 0 {gload_dn}
gldnr dnr 0 dnr 0 {gload_dn}
gldpl top dpl top dpl {gload_dp}
gldpr top dpr top dpr {gload_dp}

rpa dnl cpl {ron_dn}
rpb dnr cpr {ron_dn}
rpc dnl cpr 1g
rpd dnr cpl 1g
rna dpl cnl {ron_dp}
rnb dpr cnr {ron_dp}
rnc dpl cnr 1g
rnd dpr cnl 1g

* a shared tail couples the two sides of a pair, which must not count
gtail dnr 0 dnl 0 2u

gpcl cpl fl_top cpl gate_p {gm_p}
gpcr cpr gp cpr gate_p {gm_p}
gncl fl_bot cnl gate_n cnl {gm_n}
gncr gn cnr gate_n cnr {gm_n}

.control
set num_threads=1
foreach net dnl dnr dpl dpr cpl cpr cnl cnr
  op
  let level = v($net)
  let low = level - 10m
  let high = level + 10m
  dc vforce_$net $&low $&high 5m
  write fold_sweep_{$net}.raw i(vforce_dnl) i(vforce_dnr) i(vforce_dpl) i(vforce_dpr) i(vforce_cpl) i(vforce_cpr) i(vforce_cnl) i(vforce_cnr) i(vforce_fl_top) i(vforce_gp) i(vforce_fl_bot) i(vforce_gn)
end
.endc
.end
