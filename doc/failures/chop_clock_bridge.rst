Chop at twice the rate through the clock bridge
===============================================

Symptom
  The first chop_follow run at tt chopped with half periods of 1.0 us to 1.25 us, where clk/32 of the 8 MHz
  clock gives 2 us. The phases were uneven, and the follower error read several millivolts. The logic's own
  bench in Icarus gave the right periods. These runs were development runs, which are not kept.

Cause
  The bench bridged the analog clock into the logic with adc_bridge thresholds of 30 % and 70 % of vdd_dig.
  Between them the bridge drives the unknown state, so every rising clock edge reached Icarus as 0 to x and
  then x to 1, and both are positive edges in Verilog. Where the analog solver's time steps fell inside the
  1 ns clock edge, the divider counted the edge twice.

Fix
  Every d_cosim bench bridges its inputs with one threshold at half of vdd_dig and no band between, so no
  input passes through the unknown state. A stand-alone deck of the logic alone then gave the 4 us period.
