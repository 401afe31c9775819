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
branch, so both branches sit at the same voltages.

**lr_output.** A common-source PMOS and NMOS pair drives out. Two 6.1 pF MIM capacitors run from out to cp and cn,
the sources of the right-branch cascodes in lr_summing, and compensate the loop.

**lr_bias.** An NMOS diode takes the reference current, and 10 uA legs derive the current-source biases (vbp,
vbn), the cascode biases (vbcp, vbcn), the tail biases (vbtp, vbtn) and the switch references (vswp, vswn). Each
cascode bias is a diode whose VGS is that of its cascode plus the drain voltage left for the source below it.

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

**Large falling steps.** The falling edge of a large follower step ends its slew with a small undershoot, which
the rising edge lacks. While the output falls, the NMOS pair steers its whole tail into the left branch and the
left cascode cuts off. The step bench prints the undershoot beside the settling time.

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

.. end of results

Typical curves
--------------

.. include:: plots/plots.rst

The drawn core is shown in doc/lr_core.png (``make core-plot``).

Matching
--------

doc/mirror_relation.rst sets the first-order mismatch relation's prediction for every mirror of the summing and
class-AB paths, and for the offset at each common mode, beside the sigma of 50 fixed-seed mismatch samples, and
explains each difference larger than the spread of a 50-sample sigma.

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
(doc/distortion_transistors.rst). doc/model.rst says where the two differ and why.
