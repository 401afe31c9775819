Longer pair-current copies against the model's settling
=======================================================

Symptom
  With the copies (xkd, xkl, xkr) at 300/4, the extracted leaves on commit 2797245 missed model_settling at tt
  (25.9 %), ss_hot (28.0 %) and ff_cold (23.8 %) against 15 % (`signoff sim signoff/laurel_rail.toml
  model_step`). At tt the transistors' rising edge settled in 203 ns against the model's 150 ns. The output
  overshot by 7.5 mV at 150 ns and came back through -2.4 mV at 180 ns, where the fitted model had settled.

Cause
  All three copies have their gates on ncopy, which carries half the NMOS pair's current and moves while the
  1 V step passes the pair hand-over. At 4 um their gate area is four times the old one, so the copies follow
  ncopy with a pole of a few megahertz and the two summing branches lag the pair. The loop then corrects the
  difference over some 100 ns, and the model, fitted to the small-signal response, has no such pole.

Fix
  Copies at 225/3 still gave 21.2 % at tt on the schematic (175 ns against 138 ns). The copies went back to
  150/2, with 5.1 % at tt, 7.3 % at ss_hot and 10.7 % at ff_cold on the schematic. Only the top sources (xtl, xtr)
  stay at 4 um, so dnl and dnr keep most of the copies' conductance where the copies carry their largest current,
  near vdd - 0.2 V (fold_load_conductance.rst).
