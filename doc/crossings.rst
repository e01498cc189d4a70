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

Every figure below comes from ``make crossings`` and ``make drift`` on the
sources of commit f67ac98, with the ring core extracted from its layout
(``make layout``) and the other blocks as schematic. The logs are in
build/crossings/ and build/drift/, which are not committed. The circuits
changed after that commit only in the supply-ramp hold of the bias block,
which none of these benches exercises (their supply is constant), and they
were not rerun.

Macro and blocks
----------------

osc and fixed_code run at code 32 and vctrl 0.30 V, v2i_block at vctrl
0.30 V. The bias block's and the converter's own benches are the ones that
``make blocks`` runs at tt.

.. list-table::
   :header-rows: 1

   * - Crossing
     - osc: MHz, duty %, start-up us, mA
     - fixed_code (MHz)
     - bias_block: V_sw (V), settle width (us)
     - v2i_block: tail current (uA), linearity error (%)
     - conv_block duty (%)
   * - ss_cold_high_supply
     - 28.77, 50.07, 0.91, 0.515
     - 28.76
     - 0.378, 1.77
     - 435.1, 0.06
     - 50.17
   * - ff_hot_low_supply
     - 38.40, 49.90, 1.37, 0.571
     - 38.42
     - 0.317, 1.30
     - 525.0, 0.07
     - 49.69
   * - ss_low_passives
     - 38.29, 49.29, 1.08, 0.577
     - 38.30
     - 0.376, 1.31
     - 577.3, 0.15
     - 48.93
   * - ff_high_passives
     - 28.52, 50.37, 1.85, 0.520
     - 28.52
     - 0.317, 1.98
     - 396.3, 0.05
     - 50.40
   * - fs
     - 31.75, 49.93, 0.85, 0.552
     - 31.75
     - 0.370, 1.54
     - 474.4, 0.08
     - 49.79
   * - sf
     - 33.41, 49.97, 0.89, 0.513
     - 33.41
     - 0.332, 1.50
     - 471.4, 0.03
     - 50.11

Every row that osc reads holds at every crossing (frequency 25 to 45 MHz,
duty 45 to 55%, start-up at most 2 us, current at most 0.6 mA), although the
typical window of 30.4 to 33.6 MHz is only asked of tt. The slowest start is
1.85 us at ff with high R and C, where both timers run longest (settle
1.98 us wide).

Loops
-----

v2i_loop and replica_loop at vctrl 0.10 and 0.60 V, phase margin in degrees
(unity-gain frequency in MHz).

.. list-table::
   :header-rows: 1

   * - Crossing
     - V2I, 0.10 V
     - V2I, 0.60 V
     - replica, 0.10 V
     - replica, 0.60 V
   * - ss_cold_high_supply
     - 80.7 (3.11)
     - 78.8 (3.59)
     - 58.2 (23.7)
     - 92.3 (2.16)
   * - ff_hot_low_supply
     - 80.8 (2.91)
     - 78.5 (3.51)
     - 86.5 (6.64)
     - no loop: vbp at 0.05 V
   * - ss_low_passives
     - 78.0 (4.32)
     - 76.8 (4.56)
     - 63.4 (26.5)
     - no loop: vbp at 0.01 V
   * - ff_high_passives
     - 83.2 (2.05)
     - 79.9 (2.59)
     - 85.3 (5.82)
     - 98.4 (0.97)
   * - fs
     - 80.0 (3.16)
     - 81.5 (3.56)
     - 76.3 (13.5)
     - 94.3 (2.02)
   * - sf
     - 80.9 (2.92)
     - 78.1 (3.48)
     - 75.9 (14.4)
     - 101.8 (1.03)

Replica match
-------------

replica_match (``make replica-match``) runs the macro at code 32 from its
settled operating point, like fixed_code, and prints the ring's swing beside
the replica's. The ring's swing is vdd less the mean of the minima of stage
2's outputs over the last whole cycles, and the replica's is vdd less its low
level rl, which the replica amplifier holds at vswref. The last two columns
come from the same bench with each replica load in a well at its own source,
which doc/failures.rst records (extracted core, the other blocks as
schematic, sources of commit cfddb37).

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
     - 238.1
     - 349.0
     - -110.9
     - 13.786
     - -121.9
     - 14.245
   * - tt
     - 0.30
     - 278.5
     - 350.4
     - -72.0
     - 32.643
     - -78.1
     - 33.117
   * - tt
     - 0.60
     - 290.6
     - 352.5
     - -61.9
     - 56.748
     - -66.4
     - 57.229
   * - ss_cold
     - 0.10
     - 229.4
     - 368.6
     - -139.2
     - 12.511
     - -152.6
     - 13.046
   * - ss_cold
     - 0.30
     - 287.5
     - 369.6
     - -82.0
     - 28.681
     - -91.1
     - 29.308
   * - ss_cold
     - 0.60
     - 314.6
     - 371.1
     - -56.5
     - 49.245
     - -63.1
     - 49.897
   * - ff_hot
     - 0.10
     - 240.3
     - 321.4
     - -81.1
     - 15.795
     - -89.3
     - 16.165
   * - ff_hot
     - 0.30
     - 257.7
     - 323.9
     - -66.1
     - 38.298
     - -69.9
     - 38.619
   * - ff_hot
     - 0.60
     - 234.3
     - 327.3
     - -93.0
     - 67.554
     - -97.7
     - 67.939

The ring's outputs do not settle within a half period (at tt and vctrl
0.30 V stage 2 spans 1.521 to 1.780 V), and at vctrl 0.10 V the loads work
near saturation, where the low level follows small differences of current.
The ring's swing therefore lies 55 to 140 mV below the replica's, and the
bench compares circuits rather than giving an absolute match. Own wells lower
the ring's swing by a further 4 to 13 mV, most at low control voltage and at
ss_cold, and the ring runs 0.6 to 4.3% faster.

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
     - 32.644
     - +0.85%
     - +1.06%
     - -0.21%
     - -0.48%
   * - ss (high R and C)
     - 28.380
     - +1.06%
     - +1.34%
     - -0.55%
     - -0.79%
   * - ff (low R and C)
     - 38.288
     - +0.62%
     - +0.80%
     - +0.35%
     - +0.03%
   * - fs
     - 31.750
     - +0.92%
     - +1.22%
     - +0.22%
     - +0.14%
   * - sf
     - 33.411
     - +0.43%
     - +0.60%
     - +0.51%
     - +0.15%

The worst point is +1.34% at ss, 0 C, 1.98 V. The first circuit drifted
+3.4% and -3.8% there (review of the first circuit, finding 1). The same
runs on the sources of commit cfddb37 give +1.35% there and move no other
point by more than 0.04%. With each replica load in a well at its own source
the worst point would be +1.64% (doc/failures.rst).

Open cases
----------

- At vctrl 0.60 V with low R, ff at 70 C and 1.62 V and ss at 0 C and
  1.62 V, the V2I gives more tail current than the loads can pass at the
  replica's swing: the replica amplifier's output rests at its floor (vbp
  0.05 and 0.01 V), the loop has no gain, and replica_loop gives no margin.
  The ring still runs there, beyond the 48 MHz end of the tuning span: osc at
  ss_low_passives and vctrl 0.60 V (``signoff sim crossings/crossings.toml
  osc --corner ss_low_passives --at vctrl=0.6``) gives 62.2 MHz, a duty cycle
  of 50.1% and 1.007 mA, but a start-up of 5.23 us, because vbp has no
  regulated level to settle to. No row asks for this point; it stays listed
  here.
