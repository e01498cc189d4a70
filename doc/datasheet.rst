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

    vctrl -> [V2I] --vbn--> [core: 4 x (delay + DAC), crossed feedback] --outp/outn--> [conv] -> clk (0.5 pF), ready
                      |        ^ vbp                        ^ trim[5:0]
                      +-vbn-> [half-scale replica + DAC + amplifier] --vbpr--> [1.6 MOhm, 3.1 pF] --> vbp
    [bias] --ibv, settle, boost--> V2I;  --vswref, ibr, settle, boost--> replica;  --settled--> conv
      ^ vbn, vbp, ready (settling detection)
    en -> bias, V2I, replica, conv

    clk, reference (32.768 kHz), reset, start -> [bosrin_trim] -> trim[5:0], done

The bias block makes the swing reference vswref = vdd - V_sw from a current
through res_high_po, the boost and settle pulses that shorten start-up and
end on the biases' own settling, and settled, which tells the converter when
to start the clock.
The replica's single-stage amplifier takes its tail, and the tail's share
of each fold source, from copies of the ring's tail units at vbn, so that
its transconductance follows the ring's current: the replica's own gain
from the loads' gate to its low level falls several times over from the
bottom of the control range to the top, and the loop's bandwidth would fall
with it. Its branches and its wide-swing cascoded mirror carry a fixed current
from the reference: the cascodes make the output follow the diode's current
at the bottom of the range, where vbpr stands well above the mirror's gate,
and at the top, where vbpr nears 0.1 V and both output devices enter triode,
the fixed current keeps the replica's low level within about 1 mV of vswref
up to vctrl 0.55 V at ss, 1.62 V, 70 C, high R and C (DC operating points of
the macro on the circuits of commit 4d036e6, extracted core).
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
     - clock into 0.5 pF, low until ready rises, first pulse whole
   * - ready
     - output
     - CMOS
     - high once settled has risen and clk is released, low while en is low;
       drives one gate and its wire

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

Start-up
--------

When en rises, the bias block starts its reference and raises boost and
settle. While settle is high, switches short the resistors of the vbn, vbp
and vswref filters, so that each filtered node follows its fast node. The
vbn filter's switches are 8 um wide while boost is high and 1 and 4 um wide
through the hold, so that little channel charge lands on vbn when settle
falls. The vbp filter's switches stay closed after settle falls
for a ramp of a copy of the reference current into 0.4 pF, 0.24 to 0.50 us
(debug runs of the startup_settled deck at tt, ss_cold and four crossings),
because at the top of the control range vbpr still approaches its floor then. While
boost is high, the V2I drives vbn through a four times larger copy into a
four times larger diode, both on a node of their own that a switch ties to
the diode node while boost is high, so that the charge the copy sheds as it
turns off stays off vbn. A one-shot pull-down brings the V2I mirror's gates
to their threshold, and the replica amplifier runs with eleven 5 uA units
of tail, fold source and cascode from the reference switched in.

Boost ends on the biases' own settling. A low-Vt follower copies vbp onto a
0.75 pF capacitor into a biased diode, whose copies flag a slew of vbp faster
than about 0.33 V/us down or 0.2 V/us up. Once four of the ring's tail units
at vbn carry about 0.4 uA (vbn within a few tens of mV of its level), vbp is
at least a threshold below vdd, and no slew has been flagged for about
50 ns, boost ends. The replica amplifier and the V2I then run on their own
bias, with the bypasses still closed, for a hold timed by a copy of the
reference current into a MOS capacitor (0.29 to 0.40 us over the corners
and crossings in debug runs of the osc deck), in which both loops settle
what boost left. settle then falls. A timer ends boost
after about 3 us if vbp never holds still, but settled rises only while the
criterion holds, so ready never rises on that time-out. While vdd rises
faster than about 0.05 V/us, settle is held high, and it falls within about
0.2 us of the end of a ramp.

The bias block's output settled is high once settle has ended and the
criterion holds. clk is held low until then, and ready rises when clk is
released.

The release is made by two latches in the converter, both cleared while en
is low. The sampling latch is set when settled is high while the amplifier's
output is high. The release latch is set from it while that output is low,
and it gates the first stage of the output buffer. clk is therefore released
just after a falling edge of the amplifier, half a period before its first
rise, so its first high pulse is a whole one at any phase of settled. ready
is the release latch's state, buffered for one gate and its wire. It rises
at most one period after settled, and clk rises half a period later. Once set,
both latches stay set until en falls, so a later fall of settled does not
stop the clock. The slope detector is read only until ready rises.

With en tied high, a supply ramp leaves both latches cleared. Each latch's
low-Vt keeper holds its cleared side from about 0.45 V, where the standard
PMOS of the other side is still off, and a MIM capacitor on each of its
nodes holds the cleared state on a fast ramp. A latch that an operating point
leaves set, cleared or in between is set within two cycles of the amplifier
while en and settled are high, so benches that start from an operating point
(fixed_code, trim, model_check, the loop benches) see a running clock.

The osc bench prints the time from en to ready (ready_us) and the width of
clk's first high pulse (first_pulse_ns), both at vdd/2. The conv_block bench
runs the converter alone with settled raised at a crest of its input, so that
the latches wait for the next low half, and prints ready_ns from settled and
first_pulse_ns.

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

Electrical characteristics
--------------------------

Figures from the .ci/run of commit e3e00f7 on a clean clone, unless the row names another
source; the plots below are drawn from the same run. Typical is tt (1.8 V, 27 C); min and max are the least and the greatest
over the corners, the samples or the points named.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 10 8 8 14

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Frequency after the trim
     - trimmed at 27 C, 1.8 V; 0 and 70 C, 1.62 and 1.98 V, each process
     - 31.65
     -
     - 32.32
     - MHz
     - extracted core, trim
   * - Error from 32 MHz after the trim
     - as above (codes 29, 46 and 13 at tt, ss_cold and ff_hot); the
       +1.01% point started from a transient snapshot (README)
     - -1.09
     -
     - +1.01
     - %
     - extracted core, trim
   * - Untrimmed frequency
     - code 32, vctrl 0.30 V (ss_cold, tt, ff_hot)
     - 28.81
     - 32.87
     - 38.54
     - MHz
     - extracted core, osc
   * - Trim step
     - 27 C, 1.8 V, codes 0 to 63, every process (the model's tables of
       make model-reference on the circuits of commit e3e00f7)
     - 0.60
     - 0.93 at code 29, tt
     - 1.55
     - %
     - model
   * - Untrimmed frequency that the trim reaches
     - 27 C, 1.8 V, every process
     - 25.4
     -
     - 45.5
     - MHz
     - model
   * - Tuning range
     - code 32, vctrl 0.10 to 0.60 V (ss_cold lowest, ff_hot highest)
     - 12.16
     - 13.38 to 59.05 at tt
     - 69.88
     - MHz
     - extracted core, tuning
   * - Tuning nonlinearity
     - code 32, largest deviation from the least-squares line over the
       whole 16 to 48 MHz span, share of 32 MHz
     - 1.07
     - 1.28
     - 1.61
     - %
     - extracted core, tuning
   * - Phase noise at 1 MHz
     - after the trim (ss_cold, tt, ff_hot)
     - -112.40
     - -111.83
     - -111.31
     - dBc/Hz
     - model, schematic core
   * - Phase-noise sigma
     - 30 mismatch samples at tt, each trimmed
     -
     - 0.208
     -
     - dB
     - model, schematic core
   * - Phase-noise sigma of eq. 8
     - stage thresholds only, same samples
     - 0.0252
     -
     - 0.0319
     - dB
     - model
   * - Duty cycle
     - 0.5 pF (ss_cold, tt, ff_hot)
     - 49.41
     - 50.08
     - 50.65
     - %
     - extracted core, osc
   * - Duty cycle under mismatch
     - 10 samples at tt
     - 48.19
     -
     - 50.81
     - %
     - extracted core, osc
   * - Start-up from en to 1%
     - code 32, vctrl 0.10, 0.30 and 0.60 V (least at ff_hot, 0.30 V;
       greatest at ss_cold, 0.10 V)
     - 1.29
     - 1.41 at 0.30 V
     - 1.77
     - us
     - extracted core, osc
   * - ready after en
     - as above (least at ff_hot, 0.30 V; greatest at ss_cold, 0.60 V)
     - 1.25
     - 1.37 at 0.30 V
     - 1.65
     - us
     - extracted core, osc
   * - First high pulse of clk
     - code 32, vctrl 0.30 V; the steady high time is 13.14, 15.24 and
       17.15 ns
     - 13.24
     - 15.24
     - 17.17
     - ns
     - extracted core, osc
   * - Start-up under mismatch
     - 10 samples at tt, vctrl 0.30 V
     - 1.32
     -
     - 1.65
     - us
     - extracted core, osc
   * - Clock settled after a 20 us supply ramp
     - from the ramp's end (ss_cold, tt, ff_hot)
     - 0.32
     - 0.34
     - 0.37
     - us
     - extracted core, supply_ramp
   * - Supply current
     - code 32, vctrl 0.30 V (ss_cold, tt, ff_hot), averaged on the
       simulator's own points
     - 0.438
     - 0.512
     - 0.608
     - mA
     - extracted core, osc
   * - V2I loop phase margin
     - vctrl 0.10 and 0.60 V
     - 77.0
     -
     - 81.3
     - deg
     - schematic, v2i_loop
   * - Replica loop phase margin
     - vctrl 0.10 and 0.60 V
     - 64.3
     -
     - 88.4
     - deg
     - schematic, replica_loop
   * - Model against the macro
     - codes 32, 16, 48 and the trimmed code, vctrl 0.20 and 0.45 V; the
       worst point at each corner; the -0.61% point started from a
       transient snapshot (README)
     - -0.61
     -
     - +0.44
     - %
     - model and extracted core, model_check
   * - Trim search duration
     - longest of the bench's 51 searches
     -
     - 238
     -
     - reference periods
     - Icarus, logic_bench
   * - Trim search size
     - sky130hd, stock flow
     -
     - 766 cells, 7287 um^2
     -
     -
     - OpenROAD, logic_flow
   * - Trim search slack
     - clk 25 ns, slow and fast corners, 5% derate; the worst setup path is
       an asynchronous input into its synchroniser, bounded at 2.5 ns
     -
     - setup 1.89, hold 0.087
     -
     - ns
     - OpenROAD, logic_flow

Curves
------

Tuning at code 32 (tuning bench, extracted core, the .ci/run of commit e3e00f7). The grey band is
the 16 to 48 MHz span over which the nonlinearity is taken.

.. image:: tuning.png

Frequency error after the trim at 27 C and 1.8 V, at 0 to 70 C and 1.62,
1.8 and 1.98 V, for each corner's process with its resistor and capacitor
corner (``make trim-sweep``, extracted core, on the circuits of the .ci/run of commit d76b957). The
code is the one that the search finds on the model for that process: 30, 48
and 13.

.. image:: trim_temperature.png

Phase noise at tt after the trim, with the ring's term from Abidi's
expression and the bias path's term from a .noise sweep (pn_model, model on
the schematic core, the .ci/run of commit e3e00f7). The bias path takes over below about 170 kHz,
where the flicker noise of the replica's amplifier reaches the loads through
vbp below the 35 kHz pole of its filter.

.. image:: phase_noise.png

Start-up from en at tt at vctrl 0.10, 0.30 and 0.60 V (osc, extracted core,
the .ci/run of commit e3e00f7): the clock's frequency cycle by cycle, which
starts at the first whole pulse after ready rises (dashed).

.. image:: startup.png

Ring core layout (layout/bosrin_core.tcl, 426 um by 104 um; doc/layout.rst).

.. image:: layout.png

Verification
------------

Every figure above comes from ``signoff run signoff/bosrin.toml`` and
``signoff run signoff/bosrin_core.toml`` as ``.ci/run`` ran them (the .ci/run
of commit e3e00f7, which also drew the plots), except the trim sweep, whose plot is from the circuits of
commit d76b957 and was not redrawn, and where a row names another run. osc,
tuning, supply_ramp, trim, model_check and both loop benches simulate the
extracted ring core with the other blocks as schematic. pn_model runs on the
schematic core, because it probes stage 1's devices by name. The drawn core
passes DRC and LVS, and its planted missing via fails LVS.

The macro's configuration ends in SIGNOFF OPEN: every row of the
specification is met at every corner but phase_noise_sigma_model, whose
variability model of every device is not built yet and which stands in
``signoff/pending``. The core's configuration ends in SIGNOFF PASS. The
stretch row, -114 dBc/Hz at 1 MHz, is missed at every corner (-112.40 to
-111.31 dBc/Hz); it gates nothing. The plan's own rule of 0.1 V of headroom
at the tuning crossings is missed by the bias and V2I mirrors at the 16 MHz
crossing at ff_hot (README, Headroom), and stays open in ``signoff/pending``, as do the replica
loads' own wells, settle's end within 0.5 us of a 5 us supply ramp, a
mismatch sample at ff with high R and C, 1.98 V and 70 C in which the clock
never starts, and the fixed_code bench's start from a DC operating point
that can fall back to a transient one (doc/crossings.rst). The
start-up goal of 1.5 us is missed at ss_cold and at tt with vctrl 0.10 V.
The crossings of the corners, start-up there under mismatch and the
fixed-code drift are in doc/crossings.rst.

The phase-noise sigma of the samples, 0.208 dB, is some seven times the
spread that eq. 8 gives for the stage's own thresholds (0.025 to 0.032 dB).
Each sample's bias path moves the swing (0.324 to 0.370 V over the 30
samples) and the tail current at which the trimmed ring runs (66.3 to
73.7 uA), and the ring term follows both.
