laurel-rail chopped follower with the clock logic running
.include cells/lr_amp_chop.spice
.include cells/lr_core_chop.spice
.include benches/reference.spice

* gmin stepping never finds the chopper drive's state and is skipped; where source stepping fails too, ngspice
* settles the operating point in time, and the post checks the state
.option optran=1 0 1 10n 10u 0 gminsteps=0

.param vdd = 3.3
.param vdd_dig = 1.2
.param vicm = {vdd/2}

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
rsrc src inp 1k

xdut vdd 0 inp out out ibias vdd_dig chop lr_amp_chop

* load
rload out mid 5k
cload out mid 50p

.control
save v(out) v(src) v(inp) v(chop) v(xdut.xcore.dnl) v(xdut.xcore.dnr) v(xdut.xcore.dpl) v(xdut.xcore.dpr)
* steps of 10 ns or more ended in "timestep too small" at chop edges
tran 5n 10.6u 0 5n

let t_end = time[length(time) - 1]
if t_end < 10.599u
  echo "Error: the transient stopped at $&t_end s"
  quit 1
end

write chop_follow.raw v(out) v(src) v(inp) v(chop) v(xdut.xcore.dnl) v(xdut.xcore.dnr) v(xdut.xcore.dpl) v(xdut.xcore.dpr)
.endc
.end
