Resonance in the Miller loop through gn
=======================================

Symptom
  The follower loop had a phase margin of 87 degrees at 0.2 V but a gain margin of only 0.46 dB at ss_cold and
  1.0 dB at tt, from a resonant peak of the loop gain near 50 MHz. The phase_margin row, which reads the first
  unity crossing, passed.
  Figures in this note come from development runs of the schematic, which are not kept.

Cause
  The Miller capacitor on the NMOS side feeds cn, the source of the NMOS cascode, which also carries the drains of
  both PMOS pairs. With 30 um NMOS cascodes at 30 uA the pole at cn sat near the unity-gain frequency of the inner
  loop formed by the capacitor, the cascode, the gate capacitance at gn and the output transistor. The inner loop
  rang, and its complex poles came close to the main loop's phase crossover.

Fix
  Both cascodes were made 240 um wide and short (0.45 um NMOS, 0.4 um PMOS), which moves the poles at cn and cp
  well above the inner loop, and the cascode biases were re-centred (xdcp 16.5 um, xdcn 3.4 um) because the wide
  cascodes need less gate drive. The gain margin became 8.0 dB or more at every corner and common mode with the
  first 7 pF capacitors, and 6.42 dB with the drawn 6.1 pF on the extracted leaves in the sign-off run named in README.md. The loop bench prints gain_margin_db, and the project row loop_gain_margin holds it at 6 dB
  or more.
