laurel-rail chopped follower through power-up, a supply dip and chop_en low and high again
.include cells/lr_amp_chop.spice
.include cells/lr_core_chop.spice
.include benches/reference.spice

.param vdd = 3.3
.param vdd_dig = 1.2
.param vicm = {vdd/2}
.param vdip = 2.0

* ngspice lowers the time-step tolerance trtol from 7 to 1 once XSPICE devices are present; 7, its default for an
* analog deck, takes a fifth fewer time points, and at tt (a development run on 2026-12-26) the three errors moved by 0.03 uV
.option xtrtol=7

* ramp from 0 V, dip to 2.0 V from 5 us to 7 us, back at 8 us; the logic supply is already up
vdd vdd 0 pwl(0 0 1u {vdd} 4u {vdd} 5u {vdip} 7u {vdip} 8u {vdd})
vdig vdd_dig 0 {vdd_dig}
emid mid 0 vdd 0 0.5
xref vdd ibias bench_reference

* 8 MHz clock; reset released at 1.5 us, after the supply; chop_en low from 20 us to 25.5 us
vclk clk 0 pulse(0 {vdd_dig} 50n 1n 1n 61.5n 125n)
vrst rst_n 0 pwl(0 0 1.5u 0 1.501u {vdd_dig})
ven chop_en 0 pwl(0 {vdd_dig} 20u {vdd_dig} 20.001u 0 25.5u 0 25.501u {vdd_dig})
vsync sync 0 0
vrate1 rate1 0 0
vrate0 rate0 0 {vdd_dig}

abridge_in [clk rst_n chop_en sync rate1 rate0] [d_clk d_rst_n d_chop_en d_sync d_rate1 d_rate0] bridge_in
* one threshold and no band between: an edge through the unknown state is two edges in the logic
.model bridge_in adc_bridge in_low={0.5 * vdd_dig} in_high={0.5 * vdd_dig}
alogic [d_clk d_rst_n d_chop_en d_sync d_rate1 d_rate0] [d_chop] null clock_logic
.model clock_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/lr_chop_clock"]
abridge_out [d_chop] [chop_logic] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd_dig} t_rise=0.3n t_fall=0.3n
rchop chop_logic chop 500

* input at vicm, following the supply ramp
bin src 0 v = min(v(vdd), {vicm})
rsrc src inp 1k

xdut vdd 0 inp out out ibias vdd_dig chop lr_amp_chop

rload out mid 5k
cload out mid 50p

.control
save v(out) v(src) v(chop)
* steps of 10 ns or more ended in "timestep too small" at chop edges
tran 5n 34u 0 5n

let t_end = time[length(time) - 1]
if t_end < 33.999u
  echo "Error: the transient stopped at $&t_end s"
  quit 1
end

write chop_start.raw v(out) v(src) v(chop)
.endc
.end
