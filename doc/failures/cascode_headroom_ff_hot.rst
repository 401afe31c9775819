PMOS cascode out of saturation at ff_hot
========================================

Symptom
  With the first bias, the left PMOS cascode (xpcl) of the summing circuit had VDS - VDSAT of -0.8 mV at ff_hot
  with the input at 0.2 V, and the pair-current copies (xkl, xkr) and the bottom mirror (xbl, xbr) had under 30 mV
  where they carry their rail currents. Open-loop gain at that point was 81 dB.
  Figures in this note come from development runs of the schematic, which are not kept.

Cause
  The cascode gate bias (vbcp) left about 0.3 V across the top sources. At 125 C on the fast corner the output
  PMOS gate, which sets the cascode's drain through the floating source, sits only about 0.45 V below vdd, so the
  cascode got what the source did not need. The copies and the bottom mirror had been sized for their quiescent
  current, not for their largest current near a rail.

Fix
  vbcp was raised by about 40 mV (xdcp from 7.6 um to 8.6 um), vbcn by about 40 mV (xdcn from 2.2 um to 1.9 um),
  the copies were widened from 75 um to 110 um and the bottom mirror from 62 um to 90 um. The smallest summing
  margin in the development runs then became 22 mV (xpcl, ff_hot, 0.2 V) and the gain 84.6 dB there. The
  headroom bench now prints this margin at every corner and common mode. The wider cascodes of the Miller loop
  fix moved these sizes and biases again (miller_loop_resonance.rst).
