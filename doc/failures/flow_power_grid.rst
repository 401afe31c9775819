Stock power grid on a small die
===============================

Symptom
  The first runs of the kit's stock OpenROAD flow on lr_chop_clock stopped in the power grid stage. A die of
  150 um with a 10 um margin to the core stopped with PDN-0351, and dies of 80 um and 70 um stopped with
  PDN-0185. These runs of logic/flow.sh were development runs, which are not kept.

Cause
  The platform's stock grid places its core rings about 17 um outside the core, so a margin of 10 um leaves no
  room for them (PDN-0351). Its TopMetal1 straps have a pitch that needs a core of about 54 um before the first
  strap fits inside it (PDN-0185). The logic itself needs a core of about 40 um.

Fix
  logic/flow/config.mk sets a die of 100 um with a core from 20 um to 80 um, which holds both the rings and
  the straps of the stock grid and keeps the platform's grid script unchanged. The flow then closes with no
  routing fault, no antenna violation and no unrouted net (chop_flow bench).
