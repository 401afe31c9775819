laurel-rail datasheet
=====================

laurel-rail is a rail-to-rail input and output class-AB operational amplifier for IHP SG13G2, built from the kit's
3.3 V thick-oxide devices. It is meant to buffer bridge and thermocouple signals into the ADC of a sensor
interface, drives 5 kOhm and 50 pF, and takes every bias from one 10 uA reference current. It is delivered as the
SPICE subcircuit lr_amp, whose core (lr_core) is drawn and whose bias generator (lr_bias) is a schematic.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - positive supply
   * - vss
     - supply
     - ground and substrate
   * - inp
     - input
     - non-inverting input
   * - inn
     - input
     - inverting input
   * - out
     - output
     - amplifier output
   * - ibias
     - input
     - reference current into the pin from a source at vdd. The pin is the gate and drain of an NMOS diode, so
       it sits one NMOS VGS above vss.

The ports of lr_amp are in the order of the table.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 14 32

   * - Condition
     - Min
     - Typ
     - Max
     - Note
   * - supply voltage, vdd to vss
     - 3.0 V
     - 3.3 V
     - 3.6 V
     -
   * - temperature
     - -40 C
     - 27 C
     - 125 C
     -
   * - input common-mode voltage
     - 0.2 V
     -
     - vdd - 0.2 V
     - The inputs work over the whole supply range, and the results are specified inside this range.
   * - load to mid-supply
     -
     - 5 kOhm and 50 pF
     -
     - the load of every row that has one
   * - reference current into ibias
     -
     - 10 uA
     -
     - from a current source at vdd

Functional description
----------------------

::

    ibias --> lr_bias --> bias voltages to every block
                                                           +-- Cc --+ (to cp, cn)
    inp --+                 dnl dnr              gp        |        |
          +-> lr_input ---------------> lr_summing ---> lr_output --+---> out
    inn --+                 dpl dpr      |    |    gn
                                         + lr_classab +

**lr_input.** An NMOS and a PMOS pair work side by side, each on a fixed 50 uA tail, and each has an equal boost
pair beside it with a source node of its own. As the common mode nears a rail, the pair that runs out of headroom
loses its tail to its current switch, which mirrors it 1:1 into the boost pair of the other type, so the total
input transconductance changes little over the common-mode range. A switch only ever diverts the fixed tail of its
own pair. The block also sends a copy of half the NMOS pair current to lr_summing (ncopy).

**lr_summing.** A folded-cascode summing circuit adds the four drain currents. PMOS sources at the top carry a
fixed 30 uA each plus a copy of half the NMOS pair current, which keeps the branch currents nearly constant over
the common-mode range. A cascoded NMOS mirror at the bottom takes the PMOS pair currents. The left branch holds
the floating current source, and the right branch ends on the output gates (gp, gn).

**lr_classab.** Two control transistors between gp and gn take the right branch current. Their gates are set by
two stacks of diode-connected replicas at 10 uA, each an output transistor scaled by 1/33 in series with a control
transistor scaled by 1/1.5, so the translinear loops set the output quiescent current and keep the idle output
transistor conducting while the other drives the load. A copy of the control forms the floating source in the left
branch, so both branches sit at the same voltages. A clamp transistor from vdd, off at rest, keeps fl_top from
falling onto fl_bot while the NMOS pair slews.

**lr_output.** A common-source PMOS and NMOS pair drives out. Two 6.1 pF MIM capacitors run from out to cp and cn,
the sources of the right-branch cascodes in lr_summing, and compensate the loop.

**lr_bias.** An NMOS diode takes the reference current, and 10 uA legs derive the current-source biases (vbp,
vbn), the cascode biases (vbcp, vbcn), the tail biases (vbtp, vbtn) and the switch references (vswp, vswn). Each
cascode bias is a diode whose VGS is that of its cascode plus the drain voltage left for the source below it. The
vbcn leg runs at 17.5 uA, so that vbcn recovers quickly from the kick that the NMOS cascodes' gates give it while
the output slews, with its diode in two fingers so that vbcn stays within 1 mV of its voltage at 10 uA (operating
points of the schematic of lr_bias alone at each corner, doc/failures/model_step_time_step.rst).

Chopped variant
---------------

lr_amp_chop moves the first stage's offset and flicker noise to the chop frequency. An input chopper
(lr_chop_in) swaps inp and inn ahead of both pairs, and a fold chopper (lr_chop_fold) swaps the fold nodes ahead
of the summing circuit's cascodes. lr_chop_drive shifts the chop phase from vdd_dig to vdd and makes the two
phases and their complements. The clock logic, lr_chop_clock, divides clk into the chop phase. The chopped cells
are schematics with estimated wire loads.

The chopped variant's input capacitance is 40 pF from inp to vss, a MIM capacitor in lr_core_chop, and the plain
amplifier has none. The capacitor keeps inp as stiff as the output on the time scale of a chop edge, so the
input chopper's switching charge splits alike between the two inputs whatever the source resistance, and the
input bias current stays small through a 1 kOhm or a 100 Ohm source (doc/failures/chop_input_current.rst). A
source of resistance R sees the input low-pass filtered at 1 / (2 pi R 40 pF), 4 MHz at 1 kOhm.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - master clock, 8 MHz typical, at most 16 MHz
   * - rst_n
     - input
     - reset, asserted at once and released through two flip-flops. It holds chop low.
   * - chop_en
     - input
     - chopping on. Low holds phase a from the next half-period boundary.
   * - sync
     - input
     - sampled on clk. It restarts the divider at the start of phase a.
   * - rate[1:0]
     - input
     - chop frequency clk/16, /32, /64 or /128 (250 kHz from 8 MHz with rate at 01)
   * - chop
     - output
     - chop phase at vdd_dig levels, low in phase a, from a flip-flop

chop_en, sync and rate must come from flip-flops on clk. The block times them as inputs of the clk domain that
arrive at most 20 % of the clock period after the edge, and it does not synchronise them. rst_n may be asserted
at any time.

The logic is built in the kit's standard cells at vdd_dig and routed by the kit's stock OpenROAD flow
(doc/lr_chop_clock.png). The table gives the routed block at a clock of 16 MHz with a 5 % derate, each
standard-cell corner timed alone with the parasitics of the routing. The slacks and the violations come from the
chop_flow bench, and the cell count and area from the flow's final report of `make flow`, both in the
clean-clone run of .ci/run on commit 5640f55.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Limit
   * - worst setup or hold slack, slow corner (1.08 V, 125 C)
     - 1.177 ns
     - at least 0
   * - worst setup or hold slack, fast corner (1.32 V, -40 C)
     - 0.348 ns
     - at least 0
   * - routing faults, antenna violations and unrouted nets
     - 0
     - 0
   * - die, core
     - 100 um square, 60 um square
     -
   * - standard cells, their area
     - 86, 1477 um2
     -

The chop_follow_gates bench runs the follower at tt and mid-supply with the routed block's gate-level netlist on
the kit's standard-cell transistors at vdd_dig. Its row, the chopped follower error with the routed clock logic,
stands in the electrical characteristics with the limit of chopped_follower. Since the input pairs' drains were
cascoded, that run finds no operating point, so the row has no figure and stays open in signoff/pending
(doc/failures/chop_operating_point.rst).

Application notes
-----------------

**Bias reference.** ibias needs a current source from vdd that can work with its output one NMOS VGS above vss.
Every bias current of the amplifier scales with the reference, and the results were all taken at 10 uA. No row
covers another reference current.

**Load.** The follower connection with 5 kOhm and 50 pF to mid-supply is the loop that every stability row reads.
A larger load capacitance lowers the output pole and is not covered by the results. The output quiescent current
and the output swing are stated for this load.

**Start-up.** The amplifier has no self-biased block and no start-up circuit, and it comes up with the reference
current. The two current switches cannot hold each other on, because neither of them ever carries a boost current.
The rows start_up, start_up_rails and start_up_handovers check the recovery from a supply ramp and a dip with the
input at mid-supply, 0.2 V from each rail and on each switch reference.

**Input common mode.** Between the two hand-overs both pairs work. In each hand-over the tail of one pair passes
to the boost pair of the other type, and the input offset moves from the offset of one pair to that of the other.
A signal that crosses a hand-over sees this as a small step in the offset and a bump in the unity-gain frequency.
The offset is specified at each of the three common modes.

**Large falling steps.** While the output falls, the NMOS pair steers its whole tail into the left branch, and the
NMOS of the floating source would pull fl_top down onto fl_bot. A clamp from vdd holds fl_top near vdd - 1 V, so
the edge ends its slew without an undershoot (at most 0.103 mV on the extracted core). The clamp current makes the
falling slew rate 7 % to 14 % lower than it would be without it, and the falling edge is the slower one. The step
bench prints the undershoot beside the settling time.

**Layout.** Only lr_core is drawn (layout/lr_core.py), and it takes the bias voltages of lr_bias as ports. lr_bias
is not drawn, and its layout is left to the integrator. Its schematic carries estimated wire loads of 20 fF on
vbp, vbn, vbcp and vbcn.

**Measurement conditions.** Each figure of the results states what it was simulated on. The transistor rows are
ngspice runs of the project's sign-off, with lr_input, lr_summing, lr_classab and lr_output extracted from their
layout (capacitance only) and lr_bias as a schematic. The benches feed the follower input through 1 kOhm and load
the output with 5 kOhm and 50 pF to an ideal mid-supply. The bench reference is 10 uA with 5 MOhm of output
resistance and 1 pF at the pin, and it folds to zero as its own headroom vanishes. Open-loop gain, unity-gain
frequency and the margins come from the loop gain of the follower, broken at inn for AC and closed for DC.
Settling is to 1 mV after a 1 V step about mid-supply with 10 ns edges, on the worse of the two edges. The supply
current is the average over the last microsecond of a 20 us transient after a 1 us supply ramp, with no load, and
it includes the reference current. The start-up rows ramp the supply from 0 V in 1 us, dip it to 2.0 V for 10 us
and read the follower error at 20 us. Noise is a .noise analysis at 100 kHz with the input at mid-supply and a
noiseless source resistance. The mismatch rows take 50 fixed-seed samples at tt. Rows that name common modes are
taken at 0.2 V, mid-supply and vdd - 0.2 V. The corners are these:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - vdd
     - Temperature
     - Passives
   * - tt
     - tt
     - 3.3 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 3.0 V
     - -40 C
     - slow (wcs)
   * - ss_hot
     - ss
     - 3.0 V
     - 125 C
     - slow (wcs)
   * - ff_hot
     - ff
     - 3.6 V
     - 125 C
     - fast (bcs)
   * - ff_cold
     - ff
     - 3.0 V
     - -40 C
     - fast (bcs)

Electrical characteristics
--------------------------

.. results: generated by doc/datasheet_table.py

From the clean-clone run of .ci/run on commit 954e7ab, 2026-12-27, signoff 1.6c and ngspice 45, which took 4574 s on 8 cores. The Source column says what each figure was simulated on. signoff's status reads 'on the schematic' wherever any cell of the run is a schematic, here the bias generator and the chopped variant's cells.

.. list-table:: The amplifier, every row of the specification and the project's own rows (signoff/laurel_rail.toml), verdict SIGNOFF OPEN
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
     - Source
   * - open-loop gain, 5 kOhm and 50 pF to mid-supply
     - at least 80
     - 93.999
     - dB
     - ss_hot vicm=0.2
     - 93.999
     - 112.78
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - unity-gain frequency, 5 kOhm and 50 pF to mid-supply
     - at least 5
     - 8.2404
     - MHz
     - ss_hot vicm=0.2
     - 8.2404
     - 17.251
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - unity-gain follower phase margin, 5 kOhm and 50 pF to mid-supply
     - at least 55
     - 60.421
     - deg
     - ff_cold vicm=vdd-0.2
     - 60.421
     - 81.662
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - input noise density at 100 kHz, .noise, input at mid-supply
     - at most 18
     - 13.161
     - nV/rtHz
     - ss_hot
     - 8.2694
     - 13.161
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - untrimmed input offset, sigma of the mismatch samples
     - at most 2
     - 0.72146
     - mV
     - tt vicm=vdd-0.2, sigma of 50 samples
     - 0.58756
     - 0.72146
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - output quiescent current of each mismatch sample over its typical value
     - at least 0.6, at most 1.6
     - 0.91634
     -  
     - tt sample 38
     - 0.91634
     - 1.0935
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - quiescent supply current, no load, worst input common mode
     - at most 1.6
     - 0.90924
     - mA
     - tt vicm=vdd-0.2
     - 0.74462
     - 0.90924
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - unity-gain follower, 1 V step about mid-supply, 0.1 % settling, worse edge
     - at most 1
     - 0.16481
     - us
     - tt
     - 0.16481
     - 0.16481
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - unity-gain follower DC error, input swept from 0.2 V to vdd - 0.2 V, 5 kOhm to mid-supply
     - at most 5
     - 0.017252
     - mV
     - ss_hot
     - 0.010177
     - 0.017252
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - unity-gain follower error at mid-supply after a supply ramp from 0 V and a dip to 2.0 V
     - at most 5
     - 0.0069966
     - mV
     - ff_cold
     - 0.0036068
     - 0.0069966
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - 0.1 % settling time of a 1 V follower step, model against transistors
     - at most 15
     - 7.889
     - %
     - tt
     - 2.077
     - 7.889
     - met on the schematic
     - model fitted at each corner by model_step, against the transistors on the extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - output swing into 5 kOhm, worse distance from a rail
     - at most 150
     - 85.547
     - mV
     - ff_hot
     - 49.219
     - 85.547
     - met on the schematic (stretch)
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - unity-gain frequency variation over the full input common-mode range
     - at most 20
     - 22.11
     - %
     - ss_hot
     - 14.55
     - 22.11
     - missed on the schematic (stretch)
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - chopped follower offset, 1 kOhm source, averaged over whole chop periods, sigma of the mismatch samples
     - at most 20
     - 15.697
     - uV
     - tt vicm=0.2, sigma of 16 samples
     - 4.6466
     - 15.697
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - chopped follower error, 1 kOhm source, averaged over whole chop periods, with the clock logic running
     - at least -20, at most 20
     - -30.84
     - uV
     - ff_hot vicm=vdd-0.2
     - -30.84
     - -5.3085
     - missed on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - mismatches of the clock logic against its reference model in its self-checking bench
     - at most 0
     - 0
     -  
     - tt
     - 0
     - 0
     - met
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - outputs of the clock logic that are unknown after its reset, in Icarus
     - at most 0
     - 0
     -  
     - tt
     - 0
     - 0
     - met
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - violations of the routed clock logic after the kit's stock OpenROAD flow
     - at most 0
     - 0
     -  
     - tt
     - 0
     - 0
     - met
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - worst setup or hold slack of the routed clock logic at the slow standard-cell corner, 5 % derate
     - at least 0
     - 1.177
     - ns
     - tt
     - 1.177
     - 1.177
     - met
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - worst setup or hold slack of the routed clock logic at the fast standard-cell corner, 5 % derate
     - at least 0
     - 0.3481
     - ns
     - tt
     - 0.3481
     - 0.3481
     - met
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - chopped follower error at mid-supply with the routed clock logic on the kit's transistors, 1 kOhm source, averaged over whole chop periods
     - at least -20, at most 20
     -  
     - uV
     -  
     -  
     -  
     - not measured
     -  
   * - output conductance of each fold node without its summing cascode, static in phase a and the fold chopper's overlap together, worst node
     - at most 2.5
     - 17.445
     - uS
     - ss_cold vicm=0.2
     - 6.3274
     - 17.445
     - missed on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - chopped follower error over two chop periods after a supply ramp from 0 V and a dip to 2.0 V, reset released after the supply
     - at most 5
     - 0.015838
     - mV
     - ss_hot
     - 0.014474
     - 0.015838
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - chopped follower error once chop_en has gone low and phase a is held
     - at most 5
     - 0.0085697
     - mV
     - ff_cold
     - 0.0045777
     - 0.0085697
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - chopped follower error over a chop period after chop_en has gone high again
     - at most 5
     - 0.015762
     - mV
     - tt
     - 0.014839
     - 0.015762
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - estimated chopped input noise density at 10 Hz, folded from .noise in phase a
     - at most 15
     - 14.8
     - nV/rtHz
     - ss_hot
     - 8.368
     - 14.8
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - estimated chopped input noise density at 100 kHz, folded from .noise in phase a
     - at most 15
     - 12.19
     - nV/rtHz
     - ss_hot
     - 7.438
     - 12.19
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - smallest margin of any device's VGS, VDS or VGD below the kit's rating, follower through power-up, the dip and steps into each rail
     - at least 0
     - -374.75
     - mV
     - ff_hot variant=1
     - -374.75
     - 93.142
     - missed on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - supply current of the chopped variant from vdd at 250 kHz, no load, averaged over whole chop periods
     - at most 1.6
     - 0.91435
     - mA
     - tt vicm=vdd-0.2
     - 0.74831
     - 0.91435
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - input bias current of the chopped follower through a 100 Ohm source, averaged over whole chop periods
     - at least -5, at most 5
     - -6.8691
     - nA
     - ff_hot rsource=100 vicm=0.2
     - -6.8691
     - 2.2804
     - missed on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - output quiescent current, follower at mid-supply, 5 kOhm and 50 pF to mid-supply
     - at least 320, at most 480
     - 403.4
     - uA
     - tt
     - 403.4
     - 403.4
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - output quiescent current at every corner, as quiescent_current
     - at least 320, at most 480
     - 361.33
     - uA
     - ss_cold
     - 361.33
     - 433.08
     - met on the schematic (stretch)
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - class-AB control current over the follower sweep from 0.2 V to vdd - 0.2 V
     - at most 10
     - 8.3835
     - %
     - ff_cold
     - 6.7071
     - 8.3835
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - smallest VDS - VDSAT of the summing devices and the output pair, follower with the load
     - at least 0
     - 3.3291
     - mV
     - ff_hot vicm=0.2
     - 3.3291
     - 82.969
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - follower error after the supply ramp from 0 V and the dip to 2.0 V, input 0.2 V from each rail
     - at most 5
     - 0.010997
     - mV
     - ss_hot vicm=0.2
     - 0.0020902
     - 0.010997
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - follower error after the supply ramp and dip, input on each switch reference, inside the pair hand-over
     - at most 5
     - 0.0089395
     - mV
     - ss_hot handover=-1
     - 0.0031627
     - 0.0089395
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - gain margin of the follower loop, 5 kOhm and 50 pF to mid-supply
     - at least 6
     - 6.5696
     - dB
     - ff_cold vicm=0.2
     - 6.5696
     - 11.309
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - open-loop gain of the chopped variant in each static phase, 5 kOhm and 50 pF to mid-supply
     - at least 80
     - 92.228
     - dB
     - ss_hot phase=0 vicm=0.2
     - 92.228
     - 112.08
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - unity-gain frequency of the chopped variant in each static phase, 5 kOhm and 50 pF to mid-supply
     - at least 5
     - 8.1351
     - MHz
     - ss_hot phase=1 vicm=0.2
     - 8.1351
     - 17.116
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - follower phase margin of the chopped variant in each static phase, 5 kOhm and 50 pF to mid-supply
     - at least 55
     - 60.737
     - deg
     - ff_cold phase=0 vicm=vdd-0.2
     - 60.737
     - 81.696
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - gain margin of the chopped follower loop in each static phase, 5 kOhm and 50 pF to mid-supply
     - at least 6
     - 6.3984
     - dB
     - ff_cold phase=0 vicm=0.2
     - 6.3984
     - 11.116
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - dead time from phase_a falling to phase_b rising, 50 % crossings, both choppers as load
     - at least 5, at most 20
     - 6.406
     - ns
     - ff_cold
     - 6.406
     - 11.117
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - dead time from phase_b falling to phase_a rising, 50 % crossings, both choppers as load
     - at least 5, at most 20
     - 6.404
     - ns
     - ff_cold
     - 6.404
     - 11.116
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - difference of the two dead times
     - at most 1
     - 0.002
     - ns
     - ff_cold
     - 8.4732e-13
     - 0.002
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - average vdd_dig current of the chopper drive at 250 kHz, whole chop periods after start-up
     - at most 20
     - 0.069338
     - uA
     - ff_hot
     - 0.017828
     - 0.069338
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - longest interval at a chop edge in which both fold chopper paths conduct, at most the shortest dead time that chop_dead_time_ab and chop_dead_time_ba allow
     - at most 5
     - 3.001
     - ns
     - ss_hot
     - 2.22
     - 3.001
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - on resistance of each input chopper gate, 10 uA, in each static phase
     - at most 300
     - 236.67
     - Ohm
     - ss_hot phase=0 vicm=vdd/2
     - 49.312
     - 236.67
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - largest move of a fold node from its rest voltage within 300 ns of a chop edge, chopped follower
     - at most 50
     - 17.377
     - mV
     - ff_hot vicm=0.2
     - 7.8334
     - 17.377
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - input bias current of the chopped follower through its 1 kOhm source, averaged over whole chop periods
     - at least -5, at most 5
     - -7.1136
     - nA
     - ff_hot vicm=0.2
     - -7.1136
     - 2.9344
     - missed on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - unchopped offset of the chopped follower, the mean of the output error in the two static halves of a chop period, 1 kOhm source, sigma of the mismatch samples
     - at most 5
     - 14.222
     - uV
     - tt vicm=0.2, sigma of 16 samples
     - 4.3617
     - 14.222
     - missed on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - largest departure of the chopped follower's output from its static level after a chop edge, no mismatch, mid-supply
     - at most 1
     - 0.93347
     - mV
     - ff_hot vicm=vdd/2
     - 0.50341
     - 0.93347
     - met on the schematic
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive
   * - latch cells and logic loops in the clock logic synthesised to the kit's standard cells
     - at most 0
     - 0
     -  
     - tt
     - 0
     - 0
     - met
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, schematic of lr_bias, lr_chop_in, lr_chop_fold, lr_chop_drive

.. list-table:: The drawn core, each block alone and lr_core whole with its wiring (signoff/laurel_rail_core.toml), verdict SIGNOFF PASS
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
     - Source
   * - transconductance of both pairs at mid-supply, fold nodes held at their rest voltages
     - at least 650
     - 777.8
     - uS
     - ss_hot
     - 777.8
     - 1168
     - met
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, lr_core
   * - rest current of the right branch into the class-AB control, pair currents of mid-supply
     - at least 27, at most 33
     - 31.555
     - uA
     - tt
     - 30.69
     - 31.555
     - met
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, lr_core
   * - output quiescent current that the control sets from 30 uA branches, output at mid-supply
     - at least 320, at most 480
     - 448.53
     - uA
     - tt
     - 403.38
     - 448.53
     - met
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, lr_core
   * - Miller capacitance from out to the pmos cascode source, inside the window between the settling jumps
     - at least 5.75, at most 6.5
     - 6.1188
     - pF
     - tt
     - 6.1188
     - 6.1188
     - met
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, lr_core
   * - Miller capacitance from out to the nmos cascode source, inside the window between the settling jumps
     - at least 5.75, at most 6.5
     - 6.1189
     - pF
     - tt
     - 6.1189
     - 6.1189
     - met
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, lr_core
   * - open-loop gain of the whole drawn core with its wiring, 5 kOhm and 50 pF to mid-supply
     - at least 80
     - 94
     - dB
     - ss_hot vicm=0.2
     - 94
     - 112.78
     - met
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, lr_core
   * - unity-gain frequency of the whole drawn core with its wiring, 5 kOhm and 50 pF to mid-supply
     - at least 5
     - 8.242
     - MHz
     - ss_hot vicm=0.2
     - 8.242
     - 17.255
     - met
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, lr_core
   * - follower phase margin of the whole drawn core with its wiring, 5 kOhm and 50 pF to mid-supply
     - at least 55
     - 60.242
     - deg
     - ff_cold vicm=vdd-0.2
     - 60.242
     - 81.624
     - met
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, lr_core
   * - gain margin of the follower loop on the whole drawn core, 5 kOhm and 50 pF to mid-supply
     - at least 6
     - 6.5065
     - dB
     - ff_cold vicm=0.2
     - 6.5065
     - 10.65
     - met
     - extracted layout of lr_input, lr_summing, lr_classab, lr_output, lr_core
   * - N+ areas outside a well with a part farther than 20 um from every substrate tie (LU.b), drawn core
     - at most 0
     - 0
     -  
     - tt
     - 0
     - 0
     - met
     - drawn GDS
   * - gaps narrower than the wide-line space of Metal1 to Metal5 and TopMetal2, drawn core
     - at most 0
     - 0
     -  
     - tt
     - 0
     - 0
     - met
     - drawn GDS

.. list-table:: Records outside CI
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Runs
     - Source
   * - THD of the follower at 1 kHz, 0.2 V to vdd - 0.2 V, 5 kOhm and 50 pF, no mismatch (distortion_model.rst)
     - none
     - -101.4
     - dB
     - ss_hot
     - 5 corners
     - model, make distortion-model
   * - THD of the follower at 1 kHz, 0.2 V to vdd - 0.2 V, 5 kOhm and 50 pF, no mismatch (distortion_transistors.rst)
     - none
     - -105.0
     - dB
     - tt
     - 1 corner
     - extracted layout at tt, make distortion-transistors

.. end of results

Typical curves
--------------

.. include:: plots/plots.rst

The drawn core is shown in doc/lr_core.png (``make core-plot``).

Matching
--------

doc/mirror_relation.rst sets the first-order mismatch relation's prediction for every mirror of the summing and
class-AB paths, and for the offset at each common mode, beside the sigma of 50 fixed-seed mismatch samples, and
gives a reason for each difference larger than the spread of a 50-sample sigma. The equal-VGS figure of its pmos
output to replica row is outside that spread as well, and no reason for that is written.

Behavioural model
-----------------

model/lr_amp.va is a Verilog-A model for OpenVAF with the pins of lr_amp. It carries each pair's gm against the
common mode, the pairs' saturation and the slew rate in each direction, the Miller integrator, the output pole
pair, the open-loop gain toward each rail, the offset, white and flicker input noise and the supply current. Its
parameters are fitted at each corner from block benches by model_step, and the model_settling row compares its
0.1 % settling with the transistors'. doc/model.rst describes it, and doc/model_parameters.rst lists the fitted
values.

Distortion
----------

THD of the follower at 1 kHz, for a sine from 0.2 V to vdd - 0.2 V into 5 kOhm and 50 pF, is a model record at
every corner (doc/distortion_model.rst) with the transistors' figure at tt beside it
(doc/distortion_transistors.rst). doc/model.rst says where the two differ and why. Both records are without
mismatch. With mismatch, the offset step at each pair hand-over sets the distortion of a signal that crosses a
hand-over, which is then far worse than these records, and the model, with one offset, does not show it.
