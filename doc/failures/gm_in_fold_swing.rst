gm_in read low from the fold currents
=====================================

Symptom
  The loop bench took gm_in from the difference of the pairs' drain currents, measured in 0 V sources at the
  pins of lr_input, and read 710 uS at tt and 0.2 V, against 916 uS summed from the devices' own gm.
  Figures in this note come from development runs of the schematic, which are not kept.

Cause
  The reading was taken at 1 Hz. The loop bench drives the open loop, so at 1 Hz the output swings by about
  1.5e5 V per volt of input and the fold nodes, seen through the cascodes, by about 28 V. The pair devices'
  output conductance (4 uS each) then returns about 116 uA, a fifth of gm.

Fix
  gm_in is read at 100 kHz, where the loop gain is 80 to 190 and the fold nodes move by millivolts, while the
  Miller current flows into the fold nodes and not through the pins. It agrees with the devices' gm within 1 %
  at all three common modes. The device sum could not stay, because the extracted leaves have no devices of
  those names.
