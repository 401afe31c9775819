Noise density read as 100 uV/rtHz
=================================

Symptom
  The first noise run reported about 1e5 nV/rtHz at 100 kHz.
  Figures in this note come from development runs of the schematic, which are not kept.

Cause
  ngspice's inoise_spectrum is already a density in V/rtHz. The deck took its square root as if it were a power
  density.

Fix
  The noise bench reads inoise_spectrum directly. The corrected figure at tt was 10.2 nV/rtHz.
