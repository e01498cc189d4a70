bosrin datasheet
================

bosrin is a 32 MHz clock source macro for wearable biopotential SoCs on
SKY130 (sky130A, 1.8 V devices). A four-stage differential CML ring sets the
frequency. Its tail current comes from a voltage-to-current converter (V2I)
driven by the control voltage vctrl, a half-scale replica half-cell holds the
ring's swing by setting the gate of its low-Vt triode PMOS loads, and a 6-bit
binary tail DAC in every stage trims the frequency once in production. A
self-biased differential amplifier with an inverter chain turns the ring's
outputs into a CMOS clock that drives 0.5 pF. A separate logic block,
bosrin_trim, finds the trim code by counting the clock against a 32.768 kHz
reference.

The tail and pair devices are sized from an analytical phase-noise
variability model: Abidi's white-noise expression for the differential ring
and its derivatives with respect to the tail and pair thresholds, with
sigma Vth = A_VT/sqrt(WL) (Khalek, Mostafa and Anis, "Statistical Model for
Ring Oscillator Phase Noise Variability Accounting for within-Die Process
Variation", sections 2 and 3.1).

Block diagram
-------------

::

    vctrl -> [V2I] --vbn--> [core: 4 x (delay + DAC), crossed feedback] --outp/outn--> [conv] -> clk (0.5 pF)
                      |        ^ vbp                        ^ trim[5:0]
                      +-vbn-> [half-scale replica + DAC + amplifier] --vbpr--> [300 kOhm, 15 pF] --> vbp
    [bias] --ibv, settle, boost--> V2I;  --vswref, ibr, settle--> replica
    en -> bias, V2I, replica, conv

    clk, reference (32.768 kHz), reset, start -> [bosrin_trim] -> trim[5:0], done

The bias block makes the swing reference vswref = vdd - V_sw from a current
through res_high_po and the settle and boost pulses that shorten start-up.
The ring's frequency is close to I_tail / (2 N ln2 C_node V_sw) with N = 4,
and because the swing is held, it follows the tail current,
I_tail = I_unit (68 + code).

Pins
----

Macro (bosrin):

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - single supply
   * - en
     - input
     - CMOS
     - high runs the oscillator, low leaves only leakage
   * - vctrl
     - input
     - 0.10 to 0.60 V
     - control voltage, nominal 0.30 V
   * - trim5 to trim0
     - input
     - CMOS
     - offset-binary trim code, 32 is nominal
   * - clk
     - output
     - CMOS
     - clock into 0.5 pF

Trim search (bosrin_trim, rtl/bosrin_trim.sv):

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - the macro's clock, which also clocks the block
   * - reference
     - input
     - 32.768 kHz reference clock, asynchronous, synchronised inside
   * - reset
     - input
     - active high, asserts asynchronously and is released in step with clk
   * - start
     - input
     - a rising edge starts a search, synchronised inside
   * - trim[5:0]
     - output
     - the code under test during a search and the result after it, 32 after reset
   * - done
     - output
     - high from the end of a search until the next start or reset

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Control voltage vctrl
     - 0.10
     - 0.30
     - 0.60
     - V
   * - Load on clk
     -
     - 0.5
     -
     - pF
   * - Reference clock for the trim search
     -
     - 32.768
     -
     - kHz

Trim
----

The trim is done once, at 27 C and 1.8 V, with vctrl at 0.30 V. After reset,
bosrin_trim drives code 32. A rising edge on start begins a successive
approximation from the MSB. For each bit the block sets it, waits for one
reference period so that the ring and its bias settle, counts clk cycles over
the next 32 reference periods and keeps the bit while the count is at most
31250, which is 32 MHz. After bit 0 it counts once more at code + 1 (or at
code 0 when no bit was kept) and keeps whichever code's count lies nearer
31250, so the frequency error at the trim point is at most half a step. A
search takes about 238 reference periods (7.3 ms). done then stays high and
trim holds the code for the macro's pins trim5 to trim0, where it must be kept
once the trim is over. A start while a search runs is ignored.

The model
---------

The frequency model (model/frequency.py) computes f(vctrl, code) from the
ring equation above, with every parameter taken from block simulations at the
same corner (benches/model_parameters.py): the swing and the operating points
of vbn and vbp from the bias path (bias, V2I, replica and its DAC) at its
operating point, the tail and DAC segment currents and the V2I transfer from
the extracted core at balance with those biases, and the stage delay of the
extracted core at code 32 and vctrl 0.30 V. The ring does not switch fully,
so its frequency grows more slowly than the tail current. The correction is
exp((a - 1) x + c x^2) with x = ln(I_tail/I_ref), and the code and vctrl axes
have their own a and c, from stage-delay runs at codes 0 and 63 and at vctrl
0.10 and 0.60 V, because the code adds tail devices at a fixed vbn while
vctrl moves vbn. The trim search runs in Icarus on this model's 64
frequencies at 27 C and 1.8 V, and the transistors then run at the code it
finds.

The phase-noise model (benches/pn_model.py, model/abidi.py) takes Abidi's
term with the channel-noise factors and overdrives of stage 1's pair and tail
from .noise of each device at the macro's balanced operating point, and adds
the bias path (vbn, vbp, vswref) as frequency modulation, from .noise of the
macro and the sensitivities df/dvbn and df/dvbp measured on the core's
transistors. ngspice has no periodic noise analysis, so every phase-noise
figure is an estimate from .noise.
