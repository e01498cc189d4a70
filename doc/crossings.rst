Crossings
=========

The rows of the specification are judged at tt, ss_cold and ff_hot. The
corners between them are run outside CI by ``make crossings``: each block's
shortest bench once at each crossing of crossings/crossings.toml, which
includes signoff/bosrin.toml and adds these corners:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply (V)
     - Temperature (C)
     - R and C
   * - ss_cold_high_supply
     - ss
     - 1.98
     - 0
     - high
   * - ff_hot_low_supply
     - ff
     - 1.62
     - 70
     - low
   * - ss_low_passives
     - ss
     - 1.62
     - 0
     - low
   * - ff_high_passives
     - ff
     - 1.98
     - 70
     - high
   * - fs
     - fs
     - 1.8
     - 27
     - typical
   * - sf
     - sf
     - 1.8
     - 27
     - typical

Every figure below but those of start-up over the control range, the
loops, the replica match, tuning and the fixed-code drift, whose sections
name their own runs, comes from ``make crossings`` on the circuits of commit 95a89fd, with the ring core
extracted from its layout (``make layout``) and the other blocks as
schematic; it ran at the lowest priority beside that commit's clean-clone CI
run, and the four mismatch samples at ff with high R and C and vctrl 0.10 V
that timed out there were run again alone (``signoff sim
crossings/crossings.toml osc --corner ff_high_passives --at vctrl=0.1
--samples 10``). Six osc runs that timed out beside the CI
run (the 0.30 V point at ss_low_passives and fs, whose plain run at 0.30 V is
the same point and gives the figures below, and the 0.60 V point at four
crossings, run again alone with ``--at vctrl=0.6``) are filled in the same
way. The logs are in build/crossings/, which is not committed.

Start-up
--------

osc at code 32 at each control voltage: start-up from en to 1% of the final
frequency and ready after en (us), then the frequency (MHz), duty cycle (%)
and supply current (mA) at 0.30 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - start-up, 0.10 / 0.30 / 0.60 V
     - ready, 0.10 / 0.30 / 0.60 V
     - MHz, duty, mA at 0.30 V
   * - ss_cold_high_supply
     - 1.50 / 1.40 / 1.43
     - 1.38 / 1.34 / 1.40
     - 28.84, 50.18, 0.475
   * - ff_hot_low_supply
     - 1.49 / 1.36 / 1.37
     - 1.39 / 1.32 / 1.34
     - 38.51, 50.03, 0.551
   * - ss_low_passives
     - 1.44 / 1.35 / 1.47
     - 1.35 / 1.31 / 1.39
     - 38.24, 49.52, 0.576
   * - ff_high_passives
     - 1.85 / 1.76 / 1.71
     - 1.72 / 1.71 / 1.68
     - 28.55, 50.46, 0.466
   * - fs
     - 1.62 / 1.41 / 1.40
     - 1.51 / 1.36 / 1.37
     - 31.81, 50.06, 0.517
   * - sf
     - 1.48 (1.49 against the settled frequency, commit e3e00f7) / 1.39 / 1.44
     - 1.38 / 1.35 / 1.42
     - 33.51, 50.07, 0.491

Every start-up of this table holds the row's 2 us, with the final frequency
taken from the last microsecond of 5 us. Against the frequency that the
macro settles to, start-up at sf and vctrl 0.10 V takes 1.49 us on the
circuits of commit e3e00f7 (the crossings' row startup_settled_bottom,
``make crossing-startup``, extracted core, the other blocks as schematic);
on the circuits of commit 4d036e6 it took 2.98 us, while vbp rose through
its filter after ready (doc/failures.rst).
The goal of 1.5 us is missed at ff with high R and C at every control
voltage, where the boost and the hold run longest, and at fs at 0.10 V.
At ss with low R and C and vctrl 0.60 V the ring runs at 62 MHz, beyond the
tuning span, and starts in 1.47 us; the earlier sequence on two timers took
5.23 us there.

Ten mismatch samples of osc at vctrl 0.10 and 0.30 V where the passives work
against the transistors:

.. list-table::
   :header-rows: 1

   * - Crossing, vctrl
     - Samples that start
     - start-up (us)
     - ready (us)
     - duty (%)
     - MHz
   * - ss_low_passives, 0.10 V
     - 10 of 10
     - 1.35 to 1.51
     - 1.26 to 1.42
     - 48.02 to 51.33
     - 15.92 to 17.80
   * - ss_low_passives, 0.30 V
     - 10 of 10
     - 1.30 to 1.48
     - 1.26 to 1.44
     - 48.44 to 50.23
     - 36.58 to 39.23
   * - ff_high_passives, 0.10 V
     - 9 of 10
     - 1.69 to 1.97
     - 1.56 to 1.84
     - 48.90 to 51.36
     - 11.24 to 12.26
   * - ff_high_passives, 0.30 V
     - 9 of 10
     - 1.59 to 1.91
     - 1.53 to 1.86
     - 49.24 to 51.46
     - 27.05 to 29.10

Sample 5 at ff with high R and C never starts at either control voltage:
settle falls after the boost's time-out (1.65 us from en at 0.10 V), but
the slope detector's fall comparator rests near its threshold (0.84 V at
3 us, debug runs of those decks with the sequencer's nodes saved), so the
criterion never holds, settled never rises and clk stays low. At rest the
fall copy carries a third less than its sink, and at 1.98 V and 70 C the
copy's channel-length modulation at its high drain and the mismatch of the
0.5 um sinks take that margin. The other nine samples there start in 1.59
to 1.97 us, all above the goal of 1.5 us. This stands open in
signoff/pending (startup_crossing) and in doc/failures.rst.

Start-up over the control range
-------------------------------

The crossings' row startup_settled_low_r (``make crossing-startup``) takes
start-up against the frequency that the macro settles to: a run of 20 us
from en, refused when its clock moves by more than 0.1% between the halves
of its last 2 us, with the start-up measured to the cycle after which every
cycle stays within 1% of the mean of those 2 us. It runs with low R and C
at 1.62 V and vctrl 0.535 and 0.57 V, where vbp lies within 0.1 V of
ground. On the circuits of commit 649d0bb it missed 2 us: 6.09 us at
ss_low_passives and 0.535 V, 3.13 us at ff_hot_low_supply and 0.57 V
(doc/failures.rst). On the circuits of commit e3e00f7 (extracted core, the
other blocks as schematic):

.. list-table::
   :header-rows: 1

   * - Crossing, vctrl
     - start-up (us)
     - ready (us)
     - MHz
     - creep over the last 2 us (%)
   * - ss_low_passives, 0.535 V
     - 1.37
     - 1.35
     - 61.85
     - +0.0036
   * - ss_low_passives, 0.570 V
     - 1.37
     - 1.35
     - 64.02
     - +0.0018
   * - ff_hot_low_supply, 0.535 V
     - 1.38
     - 1.36
     - 63.84
     - +0.0002
   * - ff_hot_low_supply, 0.570 V
     - 1.37
     - 1.35
     - 66.96
     - +0.0024

``make startup-sweep`` runs osc over the control range at the three corners
and the four crossings of supply and passives, on the circuits of commit
e3e00f7 (extracted core): start-up from en (us), then the frequency (MHz),
at vctrl 0.10 / 0.30 / 0.45 / 0.50 / 0.55 / 0.60 V.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - start-up (us)
     - MHz
   * - tt
     - 1.62 / 1.41 / 1.41 / 1.40 / 1.41 / 1.41
     - 13.4 / 32.9 / 46.4 / 50.7 / 54.9 / 59.0
   * - ss_cold
     - 1.77 / 1.62 / 1.63 / 1.64 / 1.67 / 1.68
     - 12.2 / 28.8 / 40.2 / 43.9 / 47.5 / 51.0
   * - ff_hot
     - 1.40 / 1.29 / 1.30 / 1.30 / 1.30 / 1.30
     - 15.2 / 38.5 / 54.7 / 59.9 / 64.9 / 69.8
   * - ss_cold_high_supply
     - 1.50 / 1.38 / 1.41 / 1.42 / 1.42 / 1.41
     - 12.3 / 28.8 / 40.1 / 43.7 / 47.3 / 50.7
   * - ff_hot_low_supply
     - 1.48 / 1.38 / 1.38 / 1.38 / 1.37 / 1.37
     - 15.2 / 38.9 / 55.2 / 60.3 / 65.2 / 68.8
   * - ss_low_passives
     - 1.42 / 1.35 / 1.37 / 1.36 / 1.37 / 1.36
     - 16.3 / 38.8 / 54.0 / 58.7 / 62.9 / 65.0
   * - ff_high_passives
     - 1.86 / 1.73 / 1.74 / 1.72 / 1.71 / 1.71
     - 11.2 / 28.4 / 40.5 / 44.4 / 48.3 / 52.1

Every start-up holds 2 us; the longest is 1.86 us at ff_high_passives and
0.10 V, where boost and the hold run longest.

The crossings' row startup_settled_bottom takes the same start-up at vctrl
0.10 V at the four crossings of supply and passives and at sf, where the
tail runs nearest weak inversion. On the circuits of commit e3e00f7 (``make
crossing-startup``, and ``signoff sim crossings/crossings.toml
startup_settled --corner tt,ss_cold,ff_hot --at vctrl=0.1`` for the three
corners) it takes 1.62 us at tt, 1.77 us at ss_cold, 1.40 us at ff_hot,
1.50 us at ss_cold_high_supply, 1.48 us at ff_hot_low_supply, 1.42 us at
ss_low_passives, 1.86 us at ff_high_passives and 1.49 us at sf. Averaged
over 8 cycles, the clock lies within 0.43% of its settled frequency over
the first 80 cycles after ready at 0.10 V at those eight, and within 0.58%
at 0.535 and 0.57 V (from the runs' clk waveforms). On the circuits of
commit 4d036e6 the same start-up took 2.32 us at ff_hot_low_supply, where
the clock ran 1.18% fast just after ready (doc/failures.rst).

Blocks
------

fixed_code at code 32 and vctrl 0.30 V, v2i_block at vctrl 0.30 V, and the
bias block's and the converter's own benches, which ``make blocks`` runs at
tt. The bias block's bench holds vbn and vbp at fixed levels, so its boost
and settle widths are those of its own sequence, not the macro's.

.. list-table::
   :header-rows: 1

   * - Crossing
     - fixed_code (MHz)
     - bias_block: V_sw (V), boost and settle width (us)
     - v2i_block: tail current (uA), linearity error (%)
     - conv_block: duty (%), first pulse (ns)
   * - ss_cold_high_supply
     - 28.84
     - 0.377, 0.58, 0.91
     - 435.2, 0.06
     - 50.27, 15.71
   * - ff_hot_low_supply
     - 38.42
     - 0.317, 0.40, 0.67
     - 525.0, 0.07
     - 49.82, 15.56
   * - ss_low_passives
     - 38.30
     - 0.376, 0.59, 0.83
     - 577.3, 0.15
     - 49.12, 15.35
   * - ff_high_passives
     - 28.52
     - 0.317, 0.91, 1.30
     - 396.3, 0.05
     - 50.49, 15.78
   * - fs
     - 31.74
     - 0.370, 0.38, 0.68
     - 474.3, 0.08
     - 49.92, 15.59
   * - sf
     - 33.41
     - 0.332, 0.41, 0.72
     - 471.5, 0.03
     - 50.17, 15.69

Loops
-----

v2i_loop and replica_loop at vctrl 0.10 and 0.60 V, phase margin in degrees
(unity-gain frequency in MHz), each loop broken by the series probe of
benches/open_loop.py (``signoff sim crossings/crossings.toml v2i_loop
replica_loop --at vctrl=0.1,0.6`` at each crossing, circuits of commit
4d036e6, extracted core, the other blocks as schematic). The replica loop at
ss, 1.98 V, 0 C, high R and C and vctrl 0.10 V, where it keeps the least
margin, is the crossings' row replica_stability_high_supply, at least 45
degrees (``make crossing-replica-loop``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - V2I, 0.10 V
     - V2I, 0.60 V
     - replica, 0.10 V
     - replica, 0.60 V
   * - ss_cold_high_supply
     - 80.9 (3.06)
     - 78.9 (3.54)
     - 63.3 (9.49)
     - 85.8 (3.51)
   * - ff_hot_low_supply
     - 81.0 (2.84)
     - 78.8 (3.44)
     - 84.5 (3.00)
     - no loop: gain below one
   * - ss_low_passives
     - 78.3 (4.22)
     - 77.1 (4.48)
     - 66.5 (11.0)
     - no loop: gain below one
   * - ff_high_passives
     - 83.4 (2.01)
     - 80.1 (2.55)
     - 83.8 (2.58)
     - 87.4 (1.76)
   * - fs
     - 80.2 (3.09)
     - 81.7 (3.50)
     - 77.0 (5.44)
     - 85.7 (3.32)
   * - sf
     - 81.2 (2.86)
     - 78.2 (3.42)
     - 75.9 (6.21)
     - 90.4 (1.76)

The replica loop's margin rises with the control voltage, as its unity gain
falls; on the circuits of commit ed47247, with the amplifier's fold sources at
the whole tail, it read 65.7, 81.1, 85.5, 88.0 and 89.3 degrees at vctrl
0.10, 0.20, 0.30, 0.45 and 0.60 V at ss, 1.98 V, 0 C, high R and C (that
sweep was not run again on the present circuits).

Replica match
-------------

replica_match (``make replica-match``) runs the macro at code 32 from its
settled operating point, like fixed_code, and prints the ring's swing beside
the replica's. The ring's swing is vdd less the mean of the minima of stage
2's outputs over the last whole cycles, and the replica's is vdd less its low
level rl, which the replica amplifier holds at vswref. The first four columns
come from ``make replica-match`` on the circuits of commit 4d036e6, and the
last two from the same bench with each replica load in a well at its own
source on the sources of commit cfddb37, which doc/failures.rst records
(extracted core, the other blocks as schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - vctrl (V)
     - Ring swing (mV)
     - Replica swing (mV)
     - Difference (mV)
     - Frequency (MHz)
     - Difference, own wells (mV)
     - Frequency, own wells (MHz)
   * - tt
     - 0.10
     - 239.2
     - 350.8
     - -111.6
     - 13.394
     - -121.9
     - 14.245
   * - tt
     - 0.30
     - 275.7
     - 350.9
     - -75.2
     - 32.998
     - -78.1
     - 33.117
   * - tt
     - 0.60
     - 296.5
     - 351.1
     - -54.6
     - 59.007
     - -66.4
     - 57.229
   * - ss_cold
     - 0.10
     - 230.9
     - 369.0
     - -138.0
     - 12.154
     - -152.6
     - 13.046
   * - ss_cold
     - 0.30
     - 287.0
     - 369.1
     - -82.1
     - 28.792
     - -91.1
     - 29.308
   * - ss_cold
     - 0.60
     - 315.1
     - 369.6
     - -54.6
     - 50.980
     - -63.1
     - 49.897
   * - ff_hot
     - 0.10
     - 242.9
     - 325.4
     - -82.5
     - 15.315
     - -89.3
     - 16.165
   * - ff_hot
     - 0.30
     - 263.6
     - 325.7
     - -62.1
     - 38.647
     - -69.9
     - 38.619
   * - ff_hot
     - 0.60
     - 271.1
     - 325.9
     - -54.7
     - 69.893
     - -97.7
     - 67.939

The ring's outputs do not settle within a half period (at tt and vctrl
0.30 V stage 2 spans 1.521 to 1.780 V), and at vctrl 0.10 V the loads work
near saturation, where the low level follows small differences of current.
The ring's swing therefore lies 55 to 138 mV below the replica's, and the
bench compares circuits rather than giving an absolute match. On the
sources of commit cfddb37, own wells lowered the ring's swing by a further 4
to 13 mV, most at low control voltage and at ss_cold, and the ring ran 0.6 to
4.3% faster.

Tuning
------

The tuning bench at code 32 at 1.62 and 1.98 V and 0 and 70 C, with the
process and passives of each corner (the two signoff sim commands of ``make
crossing-tuning`` on the circuits of commit e3e00f7, extracted core, the
other blocks as schematic): the largest
deviation from the least-squares line over the whole 16 to 48 MHz span, as
a share of 32 MHz (%). The crossing of ss, 1.62 V, 70 C, high R and C, where
the line bends most, is the crossings' row
tuning_nonlinearity_hot_low_supply, at most 2%; make crossing-tuning runs it
first, as the corner ss_hot_low_supply, and it reads the same 1.69%.

.. list-table::
   :header-rows: 1

   * - Process, R and C
     - 1.62 V, 0 C
     - 1.98 V, 0 C
     - 1.62 V, 70 C
     - 1.98 V, 70 C
   * - tt, typical
     - 1.37
     - 1.44
     - 1.32
     - 1.27
   * - ss, high
     - 1.61
     - 1.67
     - 1.69
     - 1.46
   * - ff, low
     - 1.13
     - 1.18
     - 1.06
     - 1.07

Every crossing holds the row's 2%. The fastest bottom of the range is ff at
1.98 V and 0 C, where vctrl 0.10 V gives 15.91 MHz. The start-up figures of
this page's first section and its block figures come
from the circuits of commit 95a89fd or earlier, before the pair of 16/0.5
and the present replica amplifier, and were not run again.

Fixed-code drift
----------------

fixed_code at code 32 and vctrl 0.30 V at each process, as the change from
the same process at 27 C and 1.8 V (``make drift``). The frequency row leaves
the drift ±1.5% of its ±2.5%, beside half a trim step and the model's error.

.. list-table::
   :header-rows: 1

   * - Process
     - 27 C, 1.8 V (MHz)
     - 0 C, 1.62 V
     - 0 C, 1.98 V
     - 70 C, 1.62 V
     - 70 C, 1.98 V
   * - tt
     - 32.915
     - +0.76%
     - +0.78%
     - -0.03%
     - -0.44%
   * - ss (high R and C)
     - 28.517
     - +0.92%
     - +1.37% (a)
     - +0.47% (a)
     - -0.73%
   * - ff (low R and C)
     - 38.791
     - +0.65% (a)
     - +0.49%
     - +0.47%
     - +0.01%
   * - fs
     - 32.004
     - +0.79%
     - +0.87%
     - +0.50%
     - +0.29%
   * - sf
     - 33.694
     - +0.33%
     - +0.39% (a)
     - +0.62%
     - +0.14%

These figures come from ``make drift`` on the circuits of commit 054d014.
Every point lies within ±1.5%, the worst being +1.37% at ss, 0 C, 1.98 V;
on the circuits of commit 95a89fd (the 16/1 pair) the worst was -1.23% at
ss, 70 C, 1.98 V, and the first circuit drifted +3.4% and -3.8% (review of
the first circuit, finding 1). At the four points marked (a) the bench's DC
operating point failed and ngspice fell back to its transient snapshot of
the oscillating ring. fixed_code starts from that operating point, as the
tuning bench did before it held each stage's outputs together for DC, and a
point that starts this way can read a few tenths of a percent off, or more:
on the circuits of commit 95a89fd sf at 0 C and 1.98 V read +5.65% while osc
from enable gave +0.77%. trim and model_check start their fixed-code runs the
same way, so the bench's start stays open in signoff/pending
(fixed_code_start). With each replica load in a well at its own source the
worst point on the circuits of commit cfddb37 was +1.64% (doc/failures.rst).

Open cases
----------

- At vctrl 0.60 V with low R, ff at 70 C and 1.62 V and ss at 0 C and
  1.62 V, the V2I gives more tail current than the loads can pass at the
  replica's swing: the replica amplifier's output rests near its floor, the
  loop has no gain, and replica_loop gives no margin. The ring still runs
  there, beyond the 48 MHz end of the tuning span: osc at ss_low_passives
  and vctrl 0.60 V gives 64.96 MHz, a duty cycle of 50.37% and 1.040 mA, and
  starts in 1.36 us (``make startup-sweep`` on the circuits of commit
  e3e00f7; replica_loop on those of commit 4d036e6 still finds the loop gain
  below one there). No row
  asks for this point; it stays listed here.
- Mismatch sample 5 at ff with high R and C never starts (Start-up, above).
