Model settling hidden by the step's time step
=============================================

Symptom
  model_settling read 14.07 % at worst (tt) with the follower step simulated at steps of up to 5 ns. At 0.5 ns
  the same bench missed the 15 % at two corners. The figures come from ``signoff sim signoff/laurel_rail.toml
  model_step`` on the work tree of commit aa4b7f5, on the extracted leaves, first with the bench as it was
  and then with its step at 0.5 ns and its edges 450 ns apart.

  =========  ==================  ==================  ==================  ==================
  corner     5 ns steps          0.5 ns, rise        0.5 ns, fall        0.5 ns, error
  =========  ==================  ==================  ==================  ==================
  tt         14.07 %             145.7 / 132.1 ns    182.3 / 154.8 ns    15.1 %
  ss_cold    9.06 %              147.3 / 147.4 ns    188.1 / 177.9 ns    5.44 %
  ss_hot     5.26 %              163.3 / 164.5 ns    215.0 / 205.1 ns    4.61 %
  ff_hot     4.03 %              136.0 / 125.3 ns    133.1 / 140.9 ns    7.88 %
  ff_cold    10.53 %             128.9 / 127.4 ns    153.2 / 127.6 ns    16.7 %
  =========  ==================  ==================  ==================  ==================

  Each time is transistors / model. On the falling edge at ff_cold the transistors come out of slew with a bump
  of about 3 mV near 130 ns and a ring of about 25 ns period, whose last peak near 153 ns just reaches the 1 mV
  band. Steps of 5 ns cut that peak under the band, so the transistors looked settled 11 ns sooner. A copy of
  the step deck at ff_cold over the bench's old 7 us window gave 142.6 ns at 5 ns steps, 153.6 ns at 0.5 ns and
  153.3 ns at 0.25 ns.

Cause
  Two disturbances at the end of the slew make the tail, and the model carries neither. Both were found in
  copies of the step deck at 0.25 ns steps with the edges at 0.2 us and 0.8 us, on the netlists of the
  0.5 ns run above, which are not kept.

  - The NMOS cascodes' bias vbcn is shared by both branches and came from a 10 uA diode. While the output
    slews, the cascodes' sources move and their 640 um of gate couples that into vbcn. At ff_hot, where the
    falling edge ends clear of both hand-overs, vbcn was still 8.8 mV from its rest 140 ns after the edge and
    4.3 mV after 160 ns, and the output sat 0.5 mV to 0.7 mV high over that time. Both cascodes move together,
    and the summing circuit passes a common move of its branches to the output only through the left branch's
    floating source and bottom mirror, so it arrives late. An ideal 10 pF capacitor on vbcn and on vbcp took
    the falling edge from 182.3 ns to 164.9 ns at tt and from 153.1 ns to 136.4 ns at ff_cold.
  - Both edges end near a pair hand-over, 0.11 V above the lower one at tt and at its centre at ff_cold. As the
    output arrives, a current switch moves tail current between the pairs, and its mirror delivers it some
    nanoseconds later. At ff_cold the bottom fold nodes' current rose by about 7 uA each within 20 ns, and the summing
    circuit turns a common-mode step of 2 uA into the bottom fold nodes into a 0.6 mV bump of the follower's
    output at tt. With both switch references moved 0.2 V away by ideal sources, the falling edge took
    160.3 ns at tt and 139.8 ns at ff_cold, against 182.2 ns and 153.1 ns.

  The band is 1 mV and both tails are about that high, so the settling time jumped with any small change of
  either, and the time step decided which side of a jump the bench saw.

Fix
  model_step simulates its step at 0.5 ns at most, on the transistors and on the model, with the edges 100 ns
  and 550 ns into a 1 us run. That is about 2000 time points, against about 1500 at 5 ns over 7 us.

  vbcn now comes from a 17.5 uA diode of two 2.625 um fingers, near the old diode's 3 um finger and at its
  current per width, with its mirror widened to match, so that vbcn stays within 0.82 mV of its old voltage at
  every corner (operating points of the schematic of lr_bias alone, development runs on 2026-12-27). Its recovery
  after the slew is faster, and the falling edge no longer ends on a tail near the band. lr_bias is a schematic,
  so no layout changed. The model is as it was, with its parameters fitted at each corner as before.

  The first cut, commit f52b36b, had the diode as one 5.25 um finger. That set vbcn 2.0 mV lower at ff_hot in
  the same operating points of lr_bias alone, and in the clean-clone run of .ci/run on that commit the plain
  amplifier's device_voltage_margin fell from 2.1 mV (the clean-clone run on commit 0101888) to -0.59 mV at
  ff_hot: the PMOS pair's gate-to-drain voltage reached 3.3006 V at 17.01 us, as the step of that bench drives
  the output from vdd to vss. With two fingers the margin reads 2.19 mV there again, in
  ``signoff sim signoff/laurel_rail.toml device_voltage --corner ff_hot`` on the work tree and in the
  clean-clone run of .ci/run on commit 954e7ab, both on the extracted leaves with the schematic of lr_bias.

  =========  ==================  ==================  ==============
  corner     rise                fall                settle_error
  =========  ==================  ==================  ==============
  tt         144.8 / 133.4 ns    162.5 / 156.4 ns    7.89 %
  ss_cold    147.4 / 149.3 ns    182.5 / 178.7 ns    2.08 %
  ss_hot     162.9 / 166.5 ns    207.2 / 205.8 ns    2.25 %
  ff_hot     135.9 / 130.0 ns    151.5 / 144.8 ns    4.44 %
  ff_cold    130.1 / 125.5 ns    137.5 / 128.2 ns    6.71 %
  =========  ==================  ==================  ==============

  The figures come from ``signoff sim signoff/laurel_rail.toml model_step --corner C`` at each corner on the
  work tree of commit f52b36b with the diode in two fingers. From the same waveforms, the worst error over the
  corners is 10.9 %, 9.9 %, 8.2 %, 7.9 %, 7.9 %, 7.9 % and 7.8 % with the band at 0.7 mV, 0.8 mV, 0.9 mV,
  1.0 mV, 1.1 mV, 1.25 mV and 1.4 mV, so the agreement does not hang on one peak. Before the fix the same sweep
  gave 19.3 % at 0.7 mV and 16.1 % at 1.1 mV. On the first cut, whose settling times were within 0.1 ns of
  these, halving the step to 0.25 ns moved no transistor settling time by more than 0.3 %, and edges 4 us apart
  in a 7 us run moved none by more than 1.9 %.

  The stiffer vbcn costs gain margin, because its give at high frequency had damped the Miller loop through
  gn. In ``signoff sim`` of loop and chop_loop at every corner on the first cut, loop_gain_margin fell from
  7.21 dB to 6.57 dB and chop_loop_gain_margin from 7.05 dB to 6.40 dB, both at ff_cold and 0.2 V, against
  6 dB, phase_margin went from 60.33 deg to 60.42 deg and chop_edge_departure from 0.939 mV to 0.934 mV. With
  the diode in two fingers, ``signoff sim`` at ff_cold gives 6.57 dB, 6.40 dB and 60.42 deg, and
  summing_headroom at ff_hot, its worst corner, reads 3.33 mV against 3.32 mV before.

Attempts
  Each attempt ran model_step at 0.5 ns with the edges 600 ns apart, on the netlists of the 0.5 ns run above
  with the cells edited in the netlist. The gain margins come from the loop deck on the same netlists at
  ff_cold and 0.2 V, which gave the least margin wherever every corner and common mode was run. None of these runs is kept.

  1. The switch mirrors and the ncopy copies in lr_input and lr_summing at 1 um instead of 2 um, with W/L
     kept, to speed the hand-over. The rising edge at tt improved, and the falling edges did not move
     (184.5 ns at tt, 151.4 ns at ff_cold). model_settling read 16.0 %. Not kept.
  2. The model given the hand-over: the tails' currents against the common mode, the switch mirror's lag from
     an ac run at the lower hand-over (10 ns to 13 ns), and each pair side's conversion by the summing circuit
     from ac runs of each fold node alone, with the switches following the higher and the lower input. On the
     old circuit it read 13.4 % at worst, but 16.9 % and 17.9 % with the band at 0.8 mV and 0.7 mV, because
     the vbcn tail stayed out of it. Not kept.
  3. MIM capacitors of 5 pF on vbcn and vbcp read 10.7 % with a gain margin of 6.2 dB, 5 pF on vbcn alone
     8.3 % with 5.3 dB, on vbcp alone 21.9 % with 8.5 dB. A series resistor of 2 kOhm to 10 kOhm with the vbcn
     capacitor left the margin at 5.0 dB to 6.0 dB. Not kept.
  4. The vbcn diode's current, at 15, 17.5, 20 and 30 uA: worst error 9.3 %, 7.9 %, 7.3 % and 5.7 %, worst
     over the band sweep 15.8 %, 10.9 %, 9.1 % and 6.0 %, gain margin 6.78 dB, 6.58 dB, 6.39 dB and 5.78 dB.
     17.5 uA keeps at least 0.4 dB of margin in both loops with the band sweep under 11 %. Kept.
