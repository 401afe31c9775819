laurel-rail chopped follower with the clock logic running
.include cells/lr_amp_chop.spice
.include cells/lr_core_chop.spice
.include benches/reference.spice

.param vdd = 3.3
.param vdd_dig = 1.2
.param vicm = {vdd/2}
.param rsource = 1k

* ngspice lowers the time-step tolerance trtol from 7 to 1 once XSPICE devices are present; 7, its default for an
* analog deck, takes a fifth fewer time points, and at tt and mid-supply (a development run on 2026-12-26) the figures moved by 25 nV of offset,
* 0.8 pA of bias current and 6 uV of departure
.option xtrtol=7

* supplies and reference
vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
emid mid 0 vdd 0 0.5
xref vdd ibias bench_reference

* 8 MHz clock, reset released after 0.1 us, chopping at clk/32
vclk clk 0 pulse(0 {vdd_dig} 50n 1n 1n 61.5n 125n)
vrst rst_n 0 pwl(0 0 100n 0 101n {vdd_dig})
ven chop_en 0 {vdd_dig}
vsync sync 0 0
vrate1 rate1 0 0
vrate0 rate0 0 {vdd_dig}

* clock logic in Icarus, bridged at vdd_dig levels with real edges
abridge_in [clk rst_n chop_en sync rate1 rate0] [d_clk d_rst_n d_chop_en d_sync d_rate1 d_rate0] bridge_in
* one threshold and no band between: an edge through the unknown state is two edges in the logic
.model bridge_in adc_bridge in_low={0.5 * vdd_dig} in_high={0.5 * vdd_dig}
alogic [d_clk d_rst_n d_chop_en d_sync d_rate1 d_rate0] [d_chop] null clock_logic
.model clock_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/lr_chop_clock"]
abridge_out [d_chop] [chop_logic] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd_dig} t_rise=0.3n t_fall=0.3n
* output resistance of a standard-cell driver
rchop chop_logic chop 500

* input through the source resistance
vin src 0 {vicm}
rsrc src inp {rsource}

xdut vdd 0 inp out out ibias vdd_dig chop lr_amp_chop

* load
rload out mid 5k
cload out mid 50p

* operating point from the drive's phase-a levels, which reset holds at every corner, and the follower at vicm:
* from 0 V on every node neither gmin nor source stepping found the drive's state. From these nodesets source
* stepping finds it at tt, the hot corners and 39 of the 48 mismatch samples (the clean-clone run of .ci/run on
* commit 0101888), and elsewhere ngspice settles it in time with its sources ramped over 2 us (optran), which
* stopped on a time step too small in 4 of 48 mismatch samples at tt while trtol was 1
* (the clean-clone run of .ci/run on commit aa5cf1a). Straight to the transient operating point without a ramp,
* it stopped so at ss_hot and 0.2 V and left the follower unsettled at ff_hot (on commit 264d33d). The post
* checks that the follower has settled.
.nodeset v(xdut.xdrive.chop_inv)={vdd_dig} v(xdut.xdrive.chop_buf)=0
+ v(xdut.xdrive.shift_a)={vdd} v(xdut.xdrive.shift_b)=0 v(xdut.xdrive.stop_a)=0 v(xdut.xdrive.stop_b)={vdd}
+ v(xdut.xdrive.gate_a)={vdd} v(xdut.xdrive.gate_b)=0 v(xdut.xdrive.gate_a_n)=0 v(xdut.xdrive.gate_b_n)={vdd}
+ v(xdut.xdrive.drive_a)=0 v(xdut.xdrive.drive_an)={vdd} v(xdut.xdrive.drive_b)={vdd} v(xdut.xdrive.drive_bn)=0
+ v(xdut.phase_a)={vdd} v(xdut.phase_an)=0 v(xdut.phase_b)=0 v(xdut.phase_bn)={vdd}
+ v(xdut.xdrive.delay_a)=0 v(xdut.xdrive.ramp_a)=0 v(xdut.xdrive.late_a)={vdd}
+ v(xdut.xdrive.delay_b)={vdd} v(xdut.xdrive.ramp_b)={vdd} v(xdut.xdrive.late_b)=0
+ v(xdut.xdrive.pull_a)=0 v(xdut.xdrive.pull_b)={vdd_dig}
+ v(xdut.xdrive.fold_hold_a)=0 v(xdut.xdrive.fold_hold_b)={vdd} v(xdut.xdrive.fold_state_a)={vdd} v(xdut.xdrive.fold_state_b)=0
+ v(xdut.xdrive.fold_inv_a)=0 v(xdut.xdrive.fold_inv_b)={vdd} v(xdut.xdrive.fold_drive_a)={vdd} v(xdut.xdrive.fold_drive_b)=0
+ v(xdut.xdrive.fold_drive_an)=0 v(xdut.xdrive.fold_drive_bn)={vdd}
+ v(xdut.fold_a)={vdd} v(xdut.fold_b)=0 v(xdut.fold_an)=0 v(xdut.fold_bn)={vdd}
+ v(inp)={vicm} v(out)={vicm} v(xdut.xcore.pair_inp)={vicm} v(xdut.xcore.pair_inn)={vicm}

.control
optran 1 0 1 10n 10u 2u
save v(out) v(src) v(inp) v(chop) i(vin) v(xdut.xcore.dnl) v(xdut.xcore.dnr) v(xdut.xcore.dpl) v(xdut.xcore.dpr)
* steps of 10 ns ended in "timestep too small" at a chop edge: in some runs while trtol was 1, and at trtol 7 at
* ff_cold and 0.2 V through 100 Ohm (the clean-clone run of .ci/run on commit cce92a5); the run stops 32 ns after
* the rising chop edge at 10.428 us that closes the second whole period, which the post needs and no more
tran 5n 10.46u 0 5n

let t_end = time[length(time) - 1]
if t_end < 10.459u
  echo "Error: the transient stopped at $&t_end s"
  quit 1
end

write chop_follow.raw v(out) v(src) v(inp) v(chop) i(vin) v(xdut.xcore.dnl) v(xdut.xcore.dnr) v(xdut.xcore.dpl) v(xdut.xcore.dpr)
.endc
.end
