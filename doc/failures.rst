Design failures
===============

Each entry names what failed, its cause and its fix. Figures come from
schematic runs of the named bench.

Ring stuck at balance above 1.5 times the tail current
------------------------------------------------------

With a pair of 8/1, a ring bench with an ideal tail current oscillated at the
nominal current but stayed at its balanced operating point at 1.5, 2.0 and
2.5 times that current, with device noise injected. The stage gain of a
replica-biased stage is close to V_sw over the pair's overdrive, so it fell to
1.35 at 1.5 times and 1.05 at 2.5 times the nominal current, while four
single-pole stages need 1.41. The sizing model now keeps a stage gain of at
least 1.6 at 1.8 times the nominal current, and chose a pair of 16/1, which
oscillates from noise at 1.8 times (54 MHz at tt).

Replica amplifier sources in triode at ss_cold
----------------------------------------------

The headroom table showed the folded cascode's PMOS current sources (2/2
low-Vt) at 0.29 V across them against a saturation voltage of 0.32 V at
ss_cold, vctrl 0.60 V, code 63. A low-Vt PMOS at 0 C and ss carries 5 uA
only at a large overdrive at that size. The sources are now 8/2, the cascodes
4/1, and the cascode gate comes from a diode at 16 times the cascodes' current
density, which leaves 0.13 V of margin.

Replica loop margin at low control voltage
------------------------------------------

replica_loop gave 48 degrees at ss_cold and 56 degrees at tt, both at vctrl
0.10 V, with unity gain near 36 MHz. At low current the loads approach
saturation and the replica's gain from vbp to its low level rises, so the
loop is six times faster than at vctrl 0.60 V. The compensation capacitor on
vbp went from 1 pF to 2.5 pF, which gave 68 degrees at the worst case, and
74 degrees once the loads were narrowed to 4/0.5 (replica_loop in the
clean-clone run).

Frequency 3.8% high with the real V2I
-------------------------------------

The first osc run with every block gave 34.26 MHz at tt against the 33.0 MHz
centre. The V2I's low-Vt mirror copy sits at a larger drain voltage than its
diode and carries 3.9% more current than the follower. The V2I resistor was
lengthened by that share, to 15.6 kOhm.

Tuning sweep short of 16 MHz at ff_hot
--------------------------------------

tuning at ff_hot reached only 16.33 MHz at vctrl 0.10 V, so the bench gave
no figure. The frequency per unit of tail current is about 17% higher at a
third of the nominal current than at the nominal one, because the pair
switches more completely and the loads approach saturation at low current,
and the V2I adds an offset of about 0.8 uA. Narrower loads (3.5 um) recovered
only 2.6% of this in a ring bench, and longer mirrors in the V2I only 2.2%.
The node capacitance is now three quarters NMOS gate and one quarter MIM,
which lowers ff_hot by 3% and raises ss_cold by 3% against tt. The sweep then
reaches 15.94 MHz at ff_hot and 52.0 MHz at ss_cold.

Whole-macro operating point
---------------------------

The loop benches' DC solution failed at ss_cold, or landed on a state with
vbp at vdd and the loads off, which gave a loop gain below one. The solver's
gmin and source stepping both fail on the whole macro. The loop benches now
run a 4 us transient from enable first and seed the operating point with its
final node voltages (the ring's nodes at their mean).

Filters still settling at the end of osc
----------------------------------------

The first osc run, with early drafts of the bias and V2I blocks, was still
drifting by several percent after 10 us. The filters charged through the
standing currents only. The bias block and the V2I now charge their filter
capacitors through scaled copies while settle is high, osc runs 15 us (five
filter time constants after settle at ss_cold), and its post script prints no
figure while the last microsecond is outside 1% of the final period.

V2I first cut
-------------

The V2I's own bench found a filter capacitor of 6.5 pF instead of 20 pF, a
linearity error of 1.1% (the input pair in triode at vctrl 0.10 V), the
follower in triode at ss_cold and vctrl 0.60 V, jumps of about 2 mV on vbn
when the settle boost was switched at its drains, and 0.2 uA of leakage
through low-Vt pull-ups at ff_hot. The pair's wells went to vdd and the pair
and its loads to L = 4, the mirror to W/L = 60, the boost devices are switched
at their gates, and the pull-ups are standard-Vt.

Bias first cut
--------------

The self-biased core relaxation-oscillated through its positive mirror path
until 20/10 of gate capacitance was placed on the follower's gate. Switching
the 8 times boost branch at its drain put 15 to 25 mV glitches on nref; it is
switched at its gates now.

Converter first cut
-------------------

With 2/0.15 pairs the converter's duty cycle reached 58.6% at ff, 70 C and
1.62 V with 16 MHz and a 0.45 V swing, because the amplifier's gain was too
low. The pairs are now 4.3/0.5 and 3.7/0.5 low-Vt, and the duty cycle stays
within 49.1 to 52.0% over frequency, swing and the corner crossings.

Clock settling after a slow supply ramp
---------------------------------------

supply_ramp gave a clock settling time of 4.35 us at ss_cold (1.15 us at tt,
1.51 us at ff_hot) against 2.0 us. Settle ended about 1 us after the bias
started, while vdd was still ramping and the reference was not yet at full
current, so vswref and vbn then followed the rest of the ramp through their
100 kHz filters. A 2 pF capacitor from vdd now feeds a diode whose eight times
copy holds the settle timer at zero while vdd rises faster than about
0.04 V/us, so settle and its boosts last until the ramp ends. The clock is
then within 1% at the end of the ramp at every corner (0.04 to 0.06 us, one
period). A step or ramp of the supply while running also restarts settle.

Swing over supply and temperature
---------------------------------

The first bias block's swing moved 5.3% between 1.62 and 1.98 V at tt in its
own bench, through channel-length modulation of the low-Vt mirror copies
(mirrors of L = 4 cut this to 2.8% but slowed the bias start-up past the
settle timing at ff_hot), and it fell by only 276 ppm/K between 0 and 70 C
against the 600 ppm/K that would hold the frequency flat. The mirrors are
now cascoded, with one drain voltage on the diode and the copy at any supply,
and the reference's temperature slope comes from a device near weak inversion
(see the drift entry below).

Fixed-code drift of the first circuit
-------------------------------------

osc at code 32 and vctrl 0.30 V (schematic, commit 02ca0aa) fell about
840 ppm/K: +2.3 to +3.1% at 0 C and -3.5% at 70 C, 1.62 V against 27 C,
1.8 V at tt. The V2I current follows 1/R of res_high_po while the swing fell
only 276 ppm/K, and the frequency goes about as V_sw^-0.56. The swing now
falls about 0.15%/K with a reference device near weak inversion, and a
supply term lifts it with vdd; make drift holds every process within 1.34%.

Replica noise on the ring's loads
---------------------------------

.noise of the whole first circuit at tt put 53 nV/rtHz on vbp at 1 MHz, two
thirds from the replica amplifier, which with -89 MHz/V of vbp gave about
-109.5 dBc/Hz from that path alone. A 300 kOhm, 15 pF low-pass now sits between
the amplifier and the ring's loads: make replica-noise gives -133.5 dBc/Hz at
tt with the resistor's own noise.

Start-up resting on matching
----------------------------

10 mismatch samples of osc at tt started in 0.93 to 2.70 us on the first
circuit, because the offset that the settle boosts left on the filtered biases
decayed through the filters (about 2 us) after settle. A phase at one times
the bias between the boost and the end of settle lets each filter follow its
own branch before its resistor switches in (see also the entry on ss with low
R and C below).

Converter offset against the duty window
----------------------------------------

20 fixed-seed mismatch samples of conv_block at tt gave a duty cycle of 45.7
to 53.5% (sigma 2.07%), against a window of 45 to 55% that the lock now holds
in every one of 10 samples. The offset came from the followers and the
low-Vt PMOS half of the amplifier, whose A_VT in the kit is 5.5 and
10.9 mV um. The followers are now nfet_01v8_lvt 4/1 and the PMOS pair
pfet_01v8_lvt 7.4/1, about four times the area, and the same 20 samples give
47.4 to 52.5% (sigma 1.29%).

Replica stack with its well at vdd
----------------------------------

The half-scale replica's load is two of the ring's 3.6/0.5 loads in series.
With both wells at vdd the upper device's body effect and the short-channel
behaviour of 0.5 um made the stack need 10 to 20 mV more gate drive than one
ring load at twice the current, and the ring ran 3.5% fast at tt. Both loads
now sit in one well tied to their middle node, and the two agree within 3 mV
below 70 uA.

Replica loads in wells of their own
-----------------------------------

With both replica loads in one well at loadmid, the upper load's source
junction at vdd is forward-biased by 0.17 to 0.18 V, and the well floats
while the macro is disabled. Tying each load's well to its own source
(xloadtop at vdd, xloadbottom at loadmid) removes both, but the ring then
misses the tuning row at ff_hot, so the loads stay in one well.

The forward bias lowers the upper load's threshold by 39 mV, and this makes
up for a short-channel property of the 0.5 um unit that a stack cannot copy.
At one gate voltage the current of a ring load bends less with drain voltage
than that of the stack. At the ring's gate voltage at tt a ring load carries
2.002 times the current of the stack with its own wells at 10 mV of drain
voltage and 2.024 times at 0.35 V. With its own wells the stack therefore needs 3 to 9 mV more
gate drive than a ring load at twice its current (30 to 100 uA at the three
corners), the ring's loads get that drive too, and the ring runs fast, most
at low current. These device figures come from DC operating points of one
load and of the stack with the kit's models, in a deck outside the project,
which also gives the forward-biased junction 4 pA at ff and 70 C.

With the own wells, runs of the macro on the sources of commit cfddb37
(extracted core, the other blocks as schematic) gave:

- fixed_code at code 32 and vctrl 0.30 V: 33.117 MHz at tt against 32.643 MHz,
  29.308 against 28.681 MHz at ss_cold and 38.619 against 38.298 MHz at
  ff_hot.
- tuning at ff_hot: 16.16 MHz at vctrl 0.10 V against 15.79 MHz, so the sweep
  no longer reaches 16 MHz and the bench gives no nonlinearity. At ss_cold and
  tt it gives 1.78% and 1.17%.
- make drift: a shift 0.4 to 0.65% larger at 0 C than at 70 C at every
  process, which takes the worst point from +1.35% to +1.64% (ss, 0 C,
  1.98 V), past the ±1.5% that the frequency row leaves for the drift.
- trim: -0.93 to +1.09% at tt (code 28), -1.29 to +0.96% at ss_cold (code
  45) and -0.30 to +1.24% at ff_hot (code 12), inside the frequency row.
- replica_loop: phase margins within 1.1 degrees of the shared well's at
  vctrl 0.10 and 0.60 V at the three corners.
- osc at vctrl 0.10, 0.30 and 0.60 V: start-up at most 0.2 us longer (1.04
  against 0.83 us at ff_hot, 0.30 V), and shorter at the three points that
  miss 2 us with either well (ff_hot at 0.10 and 0.60 V, ss_cold at 0.60 V).

Two other arrangements of the unit were tried with the whole drift table.
The drift follows the gate drive that the stack lacks (DC at tt, 27 C,
70 uA):

.. list-table::
   :header-rows: 1

   * - Replica load
     - Gate drive short of a ring load (mV)
     - fixed_code at tt (MHz)
     - Worst drift
   * - two in series, one well at loadmid (the circuit)
     - -1.8
     - 32.643
     - +1.35% (ss, 0 C, 1.98 V)
   * - two in series, each well at its own source
     - 4.9
     - 33.117
     - +1.64% (ss, 0 C, 1.98 V)
   * - four parallel pairs in series, each pair's well at its own source
     - 8.4
     - 33.368
     - +1.67% (ss, 0 C, 1.98 V)
   * - two in series, both wells at vdd
     - 15.4
     - 33.850
     - +2.23% (ss, 0 C, 1.98 V)

More devices in series each see less of the swing and bend further from the
ring load, and every well connection without forward bias leaves the stack
weaker than the shared well. No arrangement of the unit loads alone repairs
the finding. A repair needs the ring to reach about 1% lower at ff_hot and
vctrl 0.10 V (the V2I's transfer near zero or the node capacitance) and a
swing that falls about 0.015%/K faster in the bias block (between the 48 um
and 72 um of xref that the drift entry below records), or else the shared
well with a switch that ties loadmid to vdd while en is low, which removes
the floating well but not the forward bias.

Start-up kick too strong
------------------------

A stronger start-up kick in the bias block, meant to shorten the reference's
start, made the reference ring before it settled. The kick is back to its weak
pull-up (0.42/20), with a wide pull-down (48/0.5) that outpulls it at the
lowest reference current.

Drift over-compensated at the fast and skewed processes
-------------------------------------------------------

The first repair of the fixed-code drift put the reference device (72/0.5) in
weak inversion, so that the swing fell about 0.17%/K. fixed_code at code 32
then held tt and ss_cold within 1.3%, but ran 1.95% fast at ff, 1.93% at fs
and 2.12% at sf at 70 C and 1.62 V against 27 C and 1.8 V (make drift,
extracted core). A 24/0.5 device over-corrected to 1.52% fast at 0 C, 1.98 V
at tt. The device is now 48/0.5 (swing falling about 0.15%/K) and the swing's
supply term is 20% stronger; the worst point is +1.34% at ss_cold, 0 C,
1.98 V.

Layout: ideal wire loads and spacing rules
------------------------------------------

LVS of the first drawn core refused the schematic's estimated wire loads
(ideal capacitors); the layout's schematic is now the delay cell, the DAC and
the core without them. DRC found MIM spacing (capm.2b_a, capm.11) between the
opposed halves, local-interconnect spacing (li.3) and met1 stubs and a notch
(m1.2) at the array ends; the generator calls were respaced. A configuration
that listed the other blocks without layout held the core's row to the
schematic, so signoff/bosrin_core.toml lists the core alone.

Extracted core too slow to simulate
-----------------------------------

Magic extracts each finger of the core as its own device, 704 in all, and
the macro's benches ran four to six times slower than on the schematic (3 min
39 s against 55 s for fixed_code at tt). layout/merge_parallel.py merges the
parallel fingers back into multi-finger devices and drops the 72 dummies with
all four terminals on one net, keeping every capacitor; fixed_code at tt then
takes 28 s and gives 32.889 MHz against 32.89 MHz on the schematic core.

Start-up at ss with low R and C
-------------------------------

With the first two-phase settle, osc at the crossing of ss transistors with
low R and C (0 C, 1.62 V) took 10.04 us to start against 2 us (make
crossings, commit 488e409, extracted core). Debug runs of the osc deck that
also wrote vbn, dn, vbp and the timer outputs showed the cause. The replica
can only slew vbp down once vbn is up, and this slew ended near 1.15 us, after
the V2I boost (0.99 us). As the ring's loads came on, its tails left triode,
and the channel charge they gave up lifted vbn by 20 mV, which the unboosted
diode (tau 0.37 us at that crossing) had cut only to 10 mV when settle fell
at 1.23 us. vbn then decayed through its filter (tau about 2.4 us), and vbp,
which follows it, through its own, so the clock ran 5% fast for several
microseconds. The MIM timer capacitors are low at that crossing while the
slew charges MOS gates, so the timers shortened where the slew did not. A boost copy of 480/2 in place of 240/1
(its ratio to the 120/2 main copy then holds over process) alone gave
10.38 us, and with a 12 times replica boost 9.30 us. Boost and settle timers 12%
longer on each side (about 25% in time) give 1.08 us there, 0.82 us at tt and
0.78 to 1.31 us over the 10 mismatch samples of osc at tt.

Replica loop broken at its loads
--------------------------------

replica_loop at the fs, sf, ss_cold_high_supply and ss_low_passives
crossings, vctrl 0.10 V, gave margins of 404 to 431 degrees: the broken
loop's phase rose to about +250 degrees before its gain fell to one. The loop
was broken at the replica loads' gates, which left a second loop closed: vbpr
moves the ring's loads through vbp, the ring's common mode reaches vbn through
its tails, and vbn moves the replica's tail and so rl. That loop has a right
half-plane pole at those crossings. The loop is now broken at the amplifier's
input (xinrl), which every path back to rl passes, and measure.phase_margin
refuses a phase at the crossing outside -360 to 0 degrees, with tests of a loop
with two right half-plane poles and one of six poles.

Boost held to the end of a supply ramp
--------------------------------------

With the longer timers, supply_ramp at ff_hot settled the clock 2.08 us after
the end of a 20 us ramp against 2 us (CI run of commit d62775f). The ramp
hold kept boost high until the ramp ended, so boost fell 1.85 us after it;
switching the boost copy and diode off stepped dn and vbn up by 3 to 4 mV
within 5 ns (the 480/2 copy's gate takes a few nanoseconds to turn off while
the diode leaves at once), and the replica's answer on vbp moved the clock 1%
for about 0.3 us. Two tries failed: a diode that leaves 0.1 us after the copy
pulled vbn 140 mV down at ss_cold (1x current into 5x diode), and a faster
copy turn-off with an NMOS-only diode switch left 2.5 mV and made start-up at
ss with low R and C 3.8 us. The hold now keeps settle alone: boost ends
during a slow ramp, and the unboosted branches follow the rest of it with the
filters still shorted. supply_ramp then settles in 0.036, 0.052 and 0.035 us
at ff_hot, ss_cold and tt (debug runs of that bench).

Frequency model's power law
---------------------------

The model first carried the ring's frequency from its measured stage delay at
code 32 to other codes as f ~ I_tail^a, with a from core runs at codes 16 and
48 (a = 0.844 at tt). Against core runs at every eighth code (extracted core,
biases from the bias path's own runs at each code, tt, vctrl 0.30 V) it was
0.11% high at codes 16 and 48 but 1.67% high at code 0, outside the 1% that
the model must hold, and an exponent from codes 0 and 32 left code 16 0.63%
low. The exponent is 0.89 between codes 0 and 32 and 0.83 between codes 32
and 63, because the stage switches less fully as its current rises. The law now takes an
exponent that changes linearly with ln I_tail, from runs at codes 0, 32 and 63,
and is within -0.38 to +0.09% at every eighth code. What is left follows the
code's bits rather than the current (code 24 sits 0.2% above its neighbours),
so no smooth law removes it.

Mirror headroom at the ff_hot crossing
--------------------------------------

At the 16 MHz crossing at ff_hot (vctrl 0.1017 V, code 32) the headroom
table gives the bias block's mirror 0.048 V (xdiode) and 0.059 V (xcopy), and
the V2I's diode-side cascode xdiodec sits in triode 0.067 V from its edge. On
the diode side of a low-voltage cascode mirror the drain voltages of the
mirror device and its cascode add up to the mirror's own gate voltage,
whatever the cascode bias is. The two margins therefore sum to that gate
voltage less both saturation voltages, which comes to 0.14 V in the bias block
(a 64/2 low-Vt device at 4.6 uA and 70 C has 0.35 V of gate voltage, close to
weak inversion) and about 0.15 V in the V2I at 7.8 uA. No drop on xrbias or
xrcas, fixed or following the current, can give both devices 0.1 V, so each
attempt raised the mirror's gate voltage instead.

- Bias mirror 32/4 with 64/1 cascodes and xrbias unchanged: xdiode, xcopy
  and xdcas kept 0.115, 0.125 and 0.097 V at ff_hot, but at ss_cold the
  reference's cascode xfollow was left 0.017 V from its edge and xccas
  0.064 V.
- Bias mirror 32/4 with 128/0.5 cascodes, xrbias 7 um in place of 43 um, and
  xibr and the two timer sources at the mirror's 4 um length: every device
  of the bias block kept 0.1 V at both crossings, and osc, tuning, trim,
  supply_ramp and both loops held their rows at the three corners, with
  start-up at tt 1.04 us in place of 0.82 us. At the ss_low_passives
  crossing (ss transistors with low R and C, 0 C, 1.62 V) start-up rose from
  1.08 to 3.49 us, and osc at ff_high_passives ended with a waveform that its
  post could not read. The longer timer sources move the end of boost and
  settle against the vbp slew, the hazard of the entry on start-up at ss with
  low R and C above. The change was taken out again.
- V2I mirror at 4 um with 256/0.5 cascodes: the mirror's gate voltage at
  ss_cold, 1.62 V and vctrl 0.58 V also sets the follower's drain, which had
  0.142 V of margin. At 240/4 the follower kept 0.150 V but the two margins
  summed to only 0.18 V at ff_hot, and at 120/4 they summed to 0.20 V while
  the follower fell to 0.081 V at ss_cold.
- The second attempt's bias mirror again (32/4, 128/0.5 cascodes, xrbias
  7 um) once start-up rested on the biases' own settling, with every copy of
  pbias (xibr, xtimer, xbtimer, xdwellsrc, xfollowsrc, xtailref, xrsbias,
  xrref) at the mirror's 4 um length. A narrow copy carries more current per
  width than the mirror's 8 um fingers, so each width was set to keep the
  copy's current within 3% at the three corners (xibr 70/4, xtimer and
  xdwellsrc 4.2/4, xbtimer 1.4/4, xfollowsrc 2.5/4, xtailref and xrref 3/4,
  xrsbias 2.6/4), which also keeps the difference between xrref and xrsbias
  that sets the ramp threshold. Every bias device kept 0.1 V at both
  crossings (0.105 V at least, make headroom, schematic). osc at ff_hot and
  vctrl 0.60 V then took 4.62 us to start against 1.30 us, with ready at
  1.25 us (signoff sim, extracted core). The 32/4 mirror needs more gate
  voltage and has less transconductance for the same gate area on pbias, so
  the start-up kick drove pbias 0.34 V past its final level and the reference
  came within 1% in 0.64 us against 0.30 us at ff_hot, and 0.64 against
  0.48 us at tt (bias_block, schematic). At ff_hot and vctrl 0.60 V boost
  ended at 1.05 us while the swing was still 1.9 mV from its final level.
  vbpr follows the swing too slowly for the slope detector to see, so vbp was
  14 mV from its final level when the bypass opened, and the clock ran 0.86%
  fast until vbp's filter had decayed (debug runs of the osc deck that also
  wrote the bias nodes). Every other case held: start-up moved by -0.08 to
  +0.07 us at the three corners and at ss_low_passives and ff_high_passives,
  both loops' margins by less than 1 degree, and supply_ramp's clock settling
  by at most 0.045 us. The change was taken out again.

The V2I's control mirror cannot take the same repair. In a sweep of the V2I
alone (schematic, with the bias block's 9.1 and 9.3 uA drawn at ibv) the two
diode-side margins at ff_hot sum to 0.19 V with a 120/4 mirror and 0.21 V
with 80/4, both with 512/0.5 cascodes. In the macro the 80/4 mirror leaves
the follower 0.032 V at the ss_cold crossing. A 120/4 mirror with 256/0.5
cascodes and a follower twice as wide (48/1) keeps the follower at 0.118 V,
but the diode-side margins at ff_hot sum to 0.167 V, and the follower's lower
gate voltage leaves the OTA's load xloadn 0.079 V there. The cascode gate
(ibv) comes from a fixed 10 uA and does not follow the mirror's fivefold range
of current, so in both cases xdiodec fell to 10 or 11 mV at ff_hot. The table
leaves such a device out, because it is then in weak inversion and under
50 mV, so these figures come from the headroom script's operating points
without those two filters (schematic). The fourth attempt's bias devices
were checked the same way.

The circuits are as they were, and both mirrors stay short. A repair of the
bias mirror must leave the reference settling after its kick as quickly as
it does now, for example with less gate area on pbias. A 24/3 mirror with
its copies at 3 um settles in 0.44 us at ff_hot in bias_block, and its
headroom and start-up have not been run. The V2I needs more room between
vctrl and the supply at ss_cold, or a diode side that is not a plain diode
connection (for example an amplifier that holds its drain).

Start-up on two RC timers
-------------------------

With boost and settle ended by two RC timers, osc took 8.86 us at ff_hot
with vctrl 0.60 V and 3.30 us with tt transistors at 70 C (extracted core),
and 2.27 us at ff_hot with vctrl 0.10 V. At vctrl 0.60 V vbp was still 10 to
13 mV off when settle fell and then decayed through its filter, and the
replica amplifier, held at 12 times its bias until settle fell, sat 4 to
14 mV off its own balance. The bias block now ends boost on the biases'
own settling: once the ring's tails carry current and vbp has held still
for about 50 ns, boost ends, and a hold timed from the reference current
keeps every bypass closed for about 0.3 us on the unboosted loops before
settle falls. A timer only bounds boost (about 3 us), and ``settled`` rises
only while the criterion holds.

Replica boost out of its headroom
---------------------------------

Debug runs of the osc deck with the new sequencer showed the boosted
replica loop settling with a time constant of 0.19 us at ff_hot and vctrl
0.60 V, about three times slower than its twelvefold bias should give. The
boost scaled the bias of the amplifier's own devices, so the cascode gate's
diode, at twelve times its current, pulled pcas near ground and the fold
nodes fell below the input pair's drain limit. The boost now switches in
eleven more of each tail unit, fold source and cascode, so every device
keeps its current density and the fold nodes stay where they are, and the
replica's error when boost ends fell from 34 to 18 mV on vbpr there.

The idle boost devices then loaded the fold nodes, the amplifier's
non-dominant poles, and replica_loop at ss_cold and vctrl 0.10 V fell from
59.9 to 24.7 degrees (signoff run of commit 87cb326). Switching the
cascodes at their gates, so that their channels vanish while idle, gave
38.2 degrees, and halving the boost devices' length 46.9 degrees. The boost
sources and cascodes now have fold nodes of their own, joined to the
amplifier's through two 4/0.35 switches while boost is high, and the margin
is 58.3 degrees (73.9 at tt, 84.0 at ff_hot).

Filters too large for the bypassed loops
----------------------------------------

With the bypasses closed the replica loop drove the 15 pF vbp filter and
the V2I drove the 10 pF vbn filter as well as their own nodes, and the
unboosted replica loop settled with about 0.67 us at ff_hot and vctrl
0.60 V. The vbp filter is now 1.6 MOhm into 3.1 pF and the vbn filter
250 kOhm into 2.45 pF beside the tails' own gates, with poles near 30 and
60 kHz. A vbn filter of 700 kOhm first made model_check miss its row at tt
(-1.03% at code 16): the macro's operating point falls back to ngspice's
transient, which stopped before a 7 us filter had settled, and the fixed-code
run then drifted 0.17% in its 1.5 us. pn_model gives -113.10, -113.73 and -112.39 dBc/Hz at tt, ss_cold
and ff_hot against -113.19, -113.83 and -112.41 before, the vbp path now
near -129 dBc/Hz.

Settling detector, first cuts
-----------------------------

Four faults of the slope detector showed in debug runs of the osc deck:

- Its capacitor sat on vbp and was parked at vdd when ready rose, which
  stepped vbp by 61 mV, and the step then decayed through the filter. A
  transmission gate in its place still loaded the replica loop by 1.5 pF.
  A low-Vt follower now copies vbp onto the capacitor, and nothing of the
  detector switches on vbp.
- At tt boost ended 0.3 us after enable, while vbn was still near 0 V:
  vbp dips and turns before the V2I starts, and the detector read the turn
  as still. The criterion now also needs four tail units at vbn to carry
  about 0.4 uA.
- After vbp rose fast the slope node was pushed above its diode, which
  then carried no current, and only the 0.5 uA bias brought it back, in
  1.5 us at ss_cold. The follower's bias is now below the diode's, so a
  rise never turns the diode off, and both nodes start from a rail at
  enable.
- The hold timer charged while boost was still low in the first
  nanoseconds after enable, so the hold ran 0.21 us at ff_hot against
  0.43 us at ss_cold. The timer is now cleared while boost is high.

V2I mirror start
----------------

At ss_cold and vctrl 0.10 V the follower's 6 uA took 0.4 us to pull the
6 pF of the mirror's gates a threshold below vdd before vbn moved. A pull-
down on dp that followed a small copy of the mirror rang with the loop and
left vbn 66 mV high when boost ended. The kick now runs once in each
enable, until the copy first carries its bias.

Reference start
---------------

A start-up pull-down of 1/1 on pbias in place of 0.42/2 started the
reference 0.1 us earlier at ss_cold, but nref overshot by 20% and vswref
fell 0.4 V below its level at tt, which then took 0.9 us to return through
the swing resistor. The pull-down is 0.42/2 again, low-Vt, and the kick
node's pull-up two low-Vt 0.42/20 devices in series, whose current spreads
less over the corners than the standard device's.

Macro operating point off balance
---------------------------------

The benches that need the whole macro's DC solution at balance (pn_model,
v2i_loop, replica_loop, headroom) seed it from a settling transient, with
the ring's and tails' nodes at their mean and the converter unseeded. In
the clean-clone run of commit e8d70e3, two of pn_model's 30 mismatch
samples at tt failed: sample 2 ended with stage 1's pair carrying 0.39 uA of
50 uA (v_eff_pair negative), and sample 16 with vbp 11.5 mV away from the
settling run. In both, Newton iteration, gmin stepping and source stepping
failed, and ngspice's transient fallback left the converter's latches
cleared and the ring latched. Seeds alone did not repair it: with every
converter node at a rail seeded, sample 22 of the next run hung in the
fallback for 20 minutes, and with only the two latches seeded, samples 3
and 4 of the run after it fell back with stage 1's pair at 58 and 65 uA of
68 uA. The ring's balance is an unstable DC point, and the converter at its
balanced input sits at its amplifier's switching point. Each stage's outputs
are now shorted for DC alone by a 1e9 H inductor (6e10 Ohm at 10 Hz), so
that balance is the ring's only DC solution, and every other node is seeded
from the transient. On the decks of commit da9f238, all 32 finished pn_model
operating points converged with stage 1's pair at 32 to 37 uA (debug
operating points).

Supply-ramp flag raised again after ready
-----------------------------------------

In the clean-clone run of commit 57772dc, 8 of pn_model's 30 mismatch
samples at tt gave -102.6 to -103.0 dBc/Hz, with the bias path's term at
about -103 dBc/Hz. Their settling runs ended with settle high: settle fell
at about 1.5 us, ready rose, and at about 2 us settle rose again and stayed
high, so the bypasses shorted the vbn, vbp and vswref filters of a running
clock. No frequency figure shows this, since each filtered node then sits on
its fast node. The supply-ramp detector's copy (xrcopy, 1/1) runs 25% below
its reference (xrref, 5/2 against the 4/2 standing bias) at rest, while the
1/1 mirror in weak inversion and the two sources spread that comparison by
about 20% sigma, and its drain at the high side added channel-length
modulation. In those samples the copy overtook the reference as rsense
settled, and the flag rose. The mirror is now 4/4 and the sources 8/4 and
10/4, the same W/L at four times the area, about 5% sigma and less
modulation. On the same eight samples settle then stays low to 3.5 us,
with rquiet at 1.59 to 1.69 V (debug settling runs). The larger gates add
a fifth to the sensing node's capacitance, and after a 5 us ramp the flag
now clears 0.47 us after its end at tt and 0.50 us at ff_hot against 0.37
and 0.41 us before (ramp_settle in signoff/pending). The osc bench now fails
a run in which settle rises after ready, and pn_model and the loop benches
fail a settling run that ends with settle high or settled low.

Tuning line bent by the pair
----------------------------

The tuning bench fitted its line to the 50 mV points that fall inside 16 to
48 MHz. Those points stop short of the span's ends, where a bent curve leaves
its line furthest, so the bench read 1.19% at tt and 1.73% at ss_cold. Fitted
over the whole span, the line missed the 2% row: 2.22% at tt (signoff sim of
the tuning bench with the whole-span line, extracted core), and 2.54% at
ss_cold and 2.58% at ss, 1.98 V, 0 C with high R and C (runs of 20 us from en
every 31.25 mV). The tail current followed vctrl within 0.15% of a line, but
the frequency rose about as I^0.82. The stages did not switch fully (0.22 to
0.26 V of swing a side against a V_sw of 0.35 V), the 16/1 pair had a stage
gain of only 1.64 at the top of the range, and its gate charge, which
changes with its current, was 81 fF of each node. The extracted tail nodes'
200 fF of wiring bent the curve further.

Debug runs of the tuning deck at tt on the schematic core, 50 mV points,
gave 1.79% for the 16/1 pair, 2.08% with 200 fF more on each tail node,
2.58% with a 20 kOhm res_high_po across each load (and across the replica's
stack), which straightens the load at low current but leaves the bend at
the top, 2.00% and 1.67% with V_sw at 0.45 and 0.30 V, and 1.60%, 1.55% and
1.07% with pairs of 32/1, 8/0.5 and 16/0.5. The pair is now 16/0.5 (stage
gain 2.11, 39 fF), which the sizing model chooses under a gain of at least 2
and at most 50 fF of gate, and the gate capacitors grew from 11.4/8 to 13.1/8
to keep 33 MHz at tt. The tuning bench then gave 1.37%, 1.68% and 1.17% at
tt, ss_cold and ff_hot (clean-clone run of commit 054d014, extracted core),
and at most 1.82% at the crossings of supply and temperature (ss, 1.62 V,
70 C, high R and C; doc/crossings.rst). The lower overdrive of the pair
costs phase noise: -111.23 dBc/Hz at ff_hot (pn_model) against -112.39
before, and the 30-sample spread rose from 0.154 to 0.192 dB.

In those debug runs the macro's operating point at ss, 1.98 V, 0 C fell back
to a snapshot of the oscillating ring, and vbp was still settling through
its filter while the frequency was taken: one point ran 5.4% fast and the
sweep read 4.80%. The tuning bench now holds each stage's outputs together for DC with
a 1e9 H inductor, starts the ring with a 2 ns current kick, and refuses a
point whose vbp or vbn moves by more than 0.5 mV between the two halves of
its window.

Start-up creep at the top of the control range
----------------------------------------------

The crossings ran osc at vctrl 0.10, 0.30 and 0.60 V, and osc takes the
final frequency from the last microsecond of a 5 us run. Between those
points, at 1.62 V with low R and C, the clock crept up by 1 to 1.6% for
18 us after ready: start-up against the frequency that the macro settles to
took 6.09 us at ss, 0 C and vctrl 0.535 V and 3.13 us at ff, 70 C and
vctrl 0.57 V (startup_settled, 20 us, extracted core, circuits of commit
649d0bb). When settle fell, vbp lay 13 to 18 mV above its final level and
then followed vbpr through its 5 us filter. Two causes added up. The
replica's gain from vbpr to rl falls several times over from the bottom of
the control range to the top, where vbp lies within 0.2 V of ground, and with a
fixed 5 uA amplifier the loop's bandwidth fell with it: its unity gain at
ss with low R and C was 6.1 MHz at vctrl 0.30 V and 2.6 MHz at 0.50 V
(replica_loop). Boost raises the amplifier's current twelvefold, but in the
debug runs below vbpr approached its level with about 0.22 us while boost
was high and 0.27 us after it. And at 1.62 V vbn lies near mid-supply, where both of the V2I's
2 um bypass switches carry body effect: vbn lagged the diode node by 12 mV
while boost drove it, and the replica loop chased a moving tail current.

Debug runs of the osc deck at 5 us (schematic blocks, extracted core) at ss
with low R and C and vctrl 0.50 V gave vbp's distance from its final level
when settle fell: 13.4 mV as drawn, 12.6 mV with eleven more mirror devices
switched in while boost is high, 7.1 mV with 8 um bypass switches, 8.1 mV
with the amplifier's tail and fold sources copied from vbn, and 3.4 mV with
both. The amplifier's tail and fold sources became copies of the ring's
tail units at vbn, so that its transconductance follows the ring's current
(the fold sources' present split is in the entry on the replica's mirror
below), and the V2I's bypass switches are 8 um wide. At about twice their tt
current at the 48 MHz crossing at ss_cold, 8/2 fold sources under the fixed
cascode gate kept 0.035 V from triode (make headroom); with 16/2 sources and
8/1 cascodes they keep 0.12 V, but the output cascode then kept 0.096 V at
the 16 MHz crossing at ff_hot; a cascode diode of 0.54/2 in place of 0.5/2
lifts the fold nodes about 10 mV, and the two keep 0.110 and 0.108 V. Two other arrangements failed: the cascode
gate from vbn as well left its sink 2 mV from triode at ss_cold, and 32/2
sources under 4/1 cascodes left the replica loop's operating point at
ss_cold and vctrl 0.10 V unsolved.

The scaled amplifier has less DC gain at the top of the range, where its
mirror carries about four times its former current: the loop gain at
ss_cold and vctrl 0.55 V is 59 against 172 (replica_loop's gain at 10 Hz,
with the 0.5/2 cascode diode), vbp sits 3 mV higher, and at ss_cold the
ring runs 0.3% slower at vctrl 0.45 V and 0.6% slower at 0.60 V (tuning
bench of the clean-clone runs of commits 054d014 and 65b3742). The tuning bench reads
1.43, 1.81 and 1.18% at tt, ss_cold and ff_hot (clean-clone run of commit
65b3742, extracted core) against 1.37, 1.68 and 1.17% before, and the model
agrees within -0.70% at tt (-0.55% before). The replica's match to the
ring's swing moves by at most 1.1 mV at code 32 and vctrl 0.10, 0.30 and
0.60 V (``make replica-match``). At the bottom of the range the loop is
slower and keeps more margin: replica_loop reads 79.6, 72.8 and 85.5
degrees at vctrl 0.10 V against 73.9, 58.4 and 84.0 before (with
open_loop's former break, which read high; next entry). Start-up holds
2 us over the whole control range at the three corners and the four
crossings of supply and passives (doc/crossings.rst).

Replica loop margin read high by its break
------------------------------------------

open_loop broke each loop by moving the broken device's gate onto a test
node fed from its driving net through 1e9 H. For the replica loop that took
xinrl's gate capacitance off rl, the replica's high-impedance low level, and
moved the pole there up. At vctrl 0.10 V, where the loop's unity gain
reached 14 to 25 MHz with the fixed 5 uA amplifier, the margin read 6 to 13
degrees high. On the circuits of commit 5734f96 the present break, a
voltage source in series with the gate and a current source at it with one
AC injection through each, reads 43.8 degrees at ss, 1.98 V, 0 C, high R
and C, against 56.7 from the former one (doc/crossings.rst of that time),
and 46.3, 51.2 and 68.1 degrees at ss_cold, at ss, 1.62 V, 0 C, low R and C
and at tt (``signoff sim crossings/crossings.toml replica_loop --at
vctrl=0.1``): the 45-degree row was missed at that crossing and met at
ss_cold by 1.3 degrees. The replica amplifier biased from vbn (entry above)
had already cut the unity gain there to less than half: on the circuits of commit ed47247
the present break reads 65.7 degrees at 9.5 MHz at that crossing and 67.1
at ss_cold, with no change to the circuit. Fix: open_loop's series probe,
whose test on a known two-pole loop (tests/test_open_loop.py) matches the
loop with its gate capacitance, which an unloaded break reads 19 degrees
higher; the crossing is the row replica_stability_high_supply of
crossings/crossings.toml (``make crossing-replica-loop``). At the three corners the
two breaks agree within 0.4 degrees at vctrl 0.60 V and for the V2I loop
(the README's figures of commit 65b3742 against these).

Tuning line bent by the replica's mirror
----------------------------------------

The crossings' tuning table was not run again after the replica amplifier
was biased from vbn. At ss, 1.62 V, 70 C, high R and C, where the 48 MHz end
of the span lies at vctrl 0.565 V, the tuning bench then read 2.53% against
the row's 2% (``signoff sim crossings/crossings.toml tuning --corner
ss_hot_low_supply`` on the circuits of commit 87c1eb8, extracted core). With
its fold sources at the whole tail, the amplifier's mirror carried half the
tail, 4.4 uA there at vctrl 0.55 V against 1.2 uA with the former fixed
5 uA, and its output device sat at vbpr = 0.14 V with six times its diode's
drain conductance: rl settled 6.7 mV below vswref at 0.55 V and 2.1 mV above
it at 0.10 V (DC operating points of the macro at that crossing with the
stages held at balance), so the ring's swing grew with its current. With an
ideal amplifier in its place (a gain of 1e4) the same sweep reads 1.49%, and
with the former one 1.82%.

Debug runs of the tuning deck at that crossing (its 21 points side by side,
extracted core) gave 1.82% with fold sources at 0.625 of the tail and an 8/2
mirror, and with each fold source split into half the tail at vbn beside a
fixed branch source from ibr: 1.80% with 2.5 uA branches and a 16/4 mirror;
1.72%, 1.70% and 1.66% with 1.25 uA and mirrors of 8/4, 8/2 and 16/4; 1.62%
with 0.63 uA and 8/2. The replica loop at ss, 1.98 V, 0 C, high R and C and
vctrl 0.10 V read 65.4 degrees with 1.25 uA and 8/2, but 55.8 with 16/4 and
58.6 with 0.63 uA, whose mirror poles fall near its unity gain. With 1.25 uA
and the 8/2 mirror, start-up against the settled frequency at ff, 1.62 V, 70
C, low R and C and vctrl 0.57 V (66 MHz, beyond the span) took 1.78 us
against 1.37 us before: near its floor vbpr fell more slowly through the
mirror's output device in triode, and when settle fell vbp lay 11 mV above
vbpr (debug runs of the startup_settled deck with the biases saved). A 16/2
mirror left 6.4 mV and cost the loop 5.5 degrees; a 16/1, of the 8/2's gate
area, left 5.5 mV at 65.3 degrees.

The crossings' sweep on those circuits (commit 6fbe9ac) read at most 1.72%,
but at ff, 1.98 V, 0 C it began at 16.01 MHz, so that vctrl 0.10 V no longer
reached the span's 16 MHz (15.975 MHz on the circuits of commit 87c1eb8,
15.990 with the 8/2 mirror). At the bottom of the range vbpr stands up to
0.7 V above the mirror's gate, and the uncascoded output device carried
more than its diode: rl settled 6.9 mV above vswref at vctrl 0.10 V there.
A wide-swing cascode holds both mirror drains near 0.27 V: rl then lies
within 0.3 mV of vswref at the bottom of the range at ff, 1.98 V, 0 C and
at tt, and within 1.0 mV up to vctrl 0.55 V at ss, 1.62 V, 70 C.

Fix: each fold source is half the tail at vbn beside a 4/4 branch source of
1.25 uA at tt from ibr, and the mirror is a wide-swing cascoded 16/1 with
16/0.5 cascodes, whose gate comes from a 0.5/4 diode on the same fixed
current. On the circuits of commit 4d036e6 the crossings' row reads 1.69%,
and the crossings' tuning table at most 1.69%, with 15.91 MHz at vctrl 0.10 V
at ff, 1.98 V, 0 C (doc/crossings.rst); the tuning bench reads 1.29, 1.61
and 1.08% at tt, ss_cold and ff_hot (clean-clone run of commit 2ea7cc3). The
replica loop keeps 63.3 degrees at its crossings row and 64.3 at ss_cold and
vctrl 0.10 V, and start-up holds 2 us over the control range at the three
corners and the four crossings of supply and passives, at most 1.86 us
(``make startup-sweep``), with 1.37 to 1.38 us for the crossings' settled
start-up row. The replica's swing moves by at most 0.7 mV between vctrl 0.10
and 0.60 V at each of the three corners (``make replica-match``).

Start-up held off its settled frequency by vbn
-----------------------------------------------

Against the frequency that the macro settles to, start-up at vctrl 0.10 V
took 2.32 us at ff, 1.62 V, 70 C, low R and C and 2.98 us at sf, and at tt,
ss_cold and the other three crossings of supply and passives the clock ran
0.57 to 0.96% fast just after ready (startup_settled through signoff sim on
the circuits of commit 4d036e6, extracted core). The tail runs nearest weak
inversion there, and at ff, 1.62 V, 70 C half a millivolt on vbn moves the
clock by about 1%. Debug runs of the startup_settled deck with the biases
saved showed two charges on vbn. The boost copy's cascode xboostc had its
drain on dn, so that as xboost turned off, bmid discharged through it into
the vbn diode, and xboost's off current followed: at ff, 1.62 V, 70 C vbn
rose 2.5 mV when boost ended, and still lay about 1 mV high when settle
fell. When settle fell, the 8 um bypass switches left their channel charge
on vbn, 0.3 mV down there and 0.7 mV down at sf. The replica loop then
raised vbpr by 2 to 3 mV to hold the swing, and vbp followed it only through
its 5 us filter.

The boost copy and its diode were moved onto a node of their own, which a
switch ties to dn while boost is high, and the wide bypass switches close
only while boost is high, with a 1/0.15 NMOS and a 1/0.35 PMOS through the
hold. vbn then followed dn through the hold and did not step when settle
fell at ff, 1.62 V, 70 C, but start-up at 1.62 V with low R and
C at the top of the control range took 5.50 us (ss, 0 C, vctrl 0.535 V),
3.09 us (ss, 0.57 V) and 2.08 us (ff, 70 C, 0.57 V) against 1.37 to 1.38 us
before: vbn sits near mid-supply there, and the narrow pair left it 1.5 mV
behind dn when settle fell. With a 4/0.35 PMOS vbn followed, but vbp still
lay 12.4 mV above its level at ff, 70 C, 0.57 V, against 7.5 mV before,
because vbn's rise at the end of boost had sped vbpr's fall to its floor.
Holding the vbp bypass closed after settle falls, 0.15 us on a ramp that
also turned the NMOS switch off slowly, left 5.8 mV; 0.25 us with both
switches switched together left 2.4 mV (debug runs at 3 us).

Fix: the boost copy and its diode on their own node, the wide vbn bypass
switches while boost is high and a 1/0.15 NMOS and a 4/0.35 PMOS through
the hold, and the vbp bypass held closed after settle falls for a ramp of
a copy of the reference current into 0.4 pF, 0.24 to 0.50 us over the
corners. On the circuits of commit e3e00f7 (extracted core), start-up
against the settled frequency at vctrl 0.10 V takes 1.40 to 1.86 us at the
three corners, the four crossings of supply and passives and sf, and 1.37
to 1.38 us at the crossings' row at 0.535 and 0.57 V (``make
crossing-startup`` and startup_settled at the three corners); averaged over
8 cycles, the clock lies within 0.43% of its settled frequency over the
first 80 cycles after ready at 0.10 V. ``make startup-sweep`` gives at most
1.86 us, and the crossings' tuning row 1.69%. The settled frequency at ff, 1.62 V, 70 C and vctrl
0.10 V falls from 15.35 to 15.25 MHz, without the current that xboostc
carried into the vbn diode. The osc bench, which takes its frequency from
the last microsecond of 8 us, read 32.97 MHz at tt and vctrl 0.30 V on the
former circuits (clean-clone run of commit 2ea7cc3), 0.26% above the
32.883 MHz that they settle to (startup_settled on the circuits of commit
aa22aa7); on these it reads 32.87 MHz against a settled 32.876 MHz. The crossings' row startup_settled_bottom holds
vctrl 0.10 V at those crossings and sf (make crossing-startup).

Open failures
-------------

- At vctrl 0.60 V with low R (ff, 70 C, 1.62 V and ss, 0 C, 1.62 V) the
  replica amplifier's output rests at its floor and the replica loop has no
  gain. The ring runs at 65 to 69 MHz there, beyond the tuning span, and starts
  in 1.36 to 1.37 us (doc/crossings.rst).
- The plan's 0.1 V headroom rule is still missed by the devices that
  ``signoff/pending`` lists under headroom.
- The replica's two loads share one well at their middle node, whose upper
  source junction is forward-biased by 0.17 to 0.18 V (4 pA at ff and
  70 C). The well no longer floats while the macro is disabled, because a
  standard PMOS (xoffwell) ties the middle node to vdd then (entry on the
  replica's loads above).
- At ff with high R and C (1.98 V, 70 C), mismatch sample 5 never starts at
  vctrl 0.10 or 0.30 V (doc/crossings.rst). The boost's time-out ends boost
  and the hold runs out, but the slope detector's fall comparator rests near
  its threshold: at rest its copy (4/2) carries a third less than its sink
  (7.5/0.5 against the diode's 5/0.5), and at 1.98 V and 70 C the copy's
  channel-length modulation at its high drain and the 0.5 um sinks' mismatch
  take that margin, as they did the supply-ramp detector's. settled waits
  for the criterion, so clk stays low. The repair, a wider static margin for
  the fall and rise comparators with longer sinks, is not made yet
  (startup_crossing in signoff/pending).
