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

Bench
  model_step now simulates its step at 0.5 ns at most, on the transistors and on the model, with the edges
  100 ns and 550 ns into a 1 us run. That is about 2000 time points, against about 1500 at 5 ns over 7 us.
