Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only
the specification and the plan, and again later by reading the plan and the
specification alone. The first circuit was then reviewed on its schematic
runs (commit 02ca0aa, the same benches and corners), and the plan revised from
those measurements was reviewed once more. Each finding below names its failing case, its severity,
the fix, and the test or run that covers it now. Rows whose cover is still to
come are listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The converter cannot run from the ring's common mode: at tt the Bazes
       amplifier's PMOS pair sees at most 0.35 V of Vsg, and at ss_cold the
       stack alone needs about 2.0 V.
     - fatal
     - Two NMOS source followers move the inputs down to 0.65 to 1.2 V, and
       the amplifier's PMOS half is low-Vt.
     - osc (freq_mhz, duty_pct, startup_us) and supply_ramp
       (clock_settle_us) at every corner, ss_cold at 1.62 V included.
   * - 2
     - The replica amplifier cannot pull vbp low enough for triode loads: an
       NMOS five-transistor amplifier with inputs at 1.45 V keeps vbp above
       0.75 V.
     - fatal
     - Low-Vt loads and a single-stage NMOS-input folded-cascode amplifier
       whose output reaches about 0.2 V.
     - replica_loop at vctrl 0.10 and 0.60 V at every corner, printing vbp_v
       beside the phase margin; osc at every corner.
   * - 3
     - The V2I runs out of headroom at ss_cold, 1.62 V and vctrl 0.60 V: a
       standard PMOS mirror diode takes 1.2 V and pushes the follower into
       triode, so tuning goes flat above about 0.32 V.
     - fatal
     - Low-Vt OTA pair and mirror, a native follower, and the headroom table
       at ss_cold, vctrl 0.60 V, code 63.
     - tuning (0.10 to 0.60 V) and v2i_loop at vctrl 0.60 V at every corner;
       the headroom table of the README.
   * - 4
     - The bias core needs 2.04 V at ss_cold with a 0.23 V reference
       overdrive and a standard PMOS diode.
     - fatal
     - Low-Vt mirrors and a reference overdrive near 0.13 V.
     - supply_ramp (bias_settle_us) at ss_cold, 1.62 V; the headroom table.
   * - 5
     - At ss_cold the untrimmed frequency falls below 25 MHz and out of the
       trim's reach.
     - serious
     - Typical centred at 33.0 MHz, half of the node capacitance from NMOS
       gates, which do not follow the MIM corner.
     - osc at every corner (oscillation, and oscillation_typical at tt); the
       trim bench at every corner, which prints the code it finds.
   * - 6
     - The trim search truncates, so its error at ff_hot reaches a whole step
       and -3.17% in all.
     - serious
     - After bit 0 the search counts once more at code + 1 and keeps the
       nearer code.
     - logic_bench over 51 process offsets of the model, each ending on the
       nearest code or at the end of the range, and the trim bench at every
       corner in CI; the planted fault without the final count fails.
   * - 7
     - The bias-path phase noise exceeds its budget with a 0.2 us vbn filter,
       and the total reaches -109.8 dBc/Hz at ff_hot.
     - serious
     - Filter poles at 100 kHz or below with capacitors near 20 pF, vbp
       band-limited by the replica loop, and the model's bias-path term from
       .noise.
     - pn_model at every corner, which prints the bias-path terms (vbn, vbp
       and vswref) beside the ring's; make replica-noise for the vbp path.
   * - 8
     - The start-up budget counts the filter's time constant instead of its
       settling, so 100 kHz filters would take about 10 us.
     - serious
     - Switches short the filter resistors while a settle pulse of about
       1 us is high, and scaled copies of the bias charge the capacitors.
     - osc (startup_us) and supply_ramp at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The frequency and tuning rows judge the schematic core, although both
       require the extracted core. A swapped feedback wire in the layout
       would pass every row.
     - serious
     - bosrin_core gets a configuration of kind analog once it is drawn, and
       the trim, tuning and model benches include its extracted netlist and
       fail when it is missing or older than the layout.
     - signoff/bosrin_core.toml (DRC, LVS, extraction, core_oscillation)
       and its planted fault, a missing via in the DAC's bit-5 line, which
       LVS reports; in signoff/bosrin.toml the core's layout key makes osc,
       tuning, fixed_code, supply_ramp, trim and the loop benches run on its
       extraction with the parallel fingers merged, which signoff matches
       against the schematic and against its own extraction's capacitance
       in every run.
   * - 2
     - 20 uA cannot charge 20 pF by 0.9 V within a 0.7 us settle pulse, so
       start-up would take about 9 us, and a short osc run would take a
       drifting frequency as final.
     - serious
     - During settle the V2I charges the vbn capacitor through a four times
       larger copy of the control current into a four times larger diode,
       and the bias block drives vswref through a scaled copy of the swing
       branch. Settle is held while the supply still ramps, so that a slow
       power-up ends with the filters charged. The osc bench runs 15 us, five filter time constants after settle ends at ss_cold, and its post script gives no figure
       at all while the last microsecond is still outside 1% of the final
       period.
     - osc (startup_us) at every corner; the test of a drifting clock in
       tests/test_measure.py.
   * - 3
     - Triode loads span only 2:1 in current between 1.5 V_sw of overdrive
       and the triode edge, while 16 to 48 MHz needs 3:1 and the plan's
       headroom cases 11.6:1.
     - serious
     - The loads are 4/0.5 low-Vt, which gives 2.2 V_sw of overdrive at
       48 MHz at ss_cold (vbp near 0.28 V) and keeps them in triode at
       16 MHz at ff_hot (1.4 V_sw). Headroom is also stated at the 16 and
       48 MHz crossings of the tuning bench, and the plan's extremes (11.6
       to 1 in current) are shown as short. The tuning bench prints the
       ring's real swing at each point (schematic, clean-clone run): 0.248 V
       a side at 48 MHz at ss_cold and 0.240 V at 16 MHz at ff_hot, and
       0.21 to 0.26 V over both sweeps. The overdrives come from the
       headroom script's operating points (schematic).
     - tuning at every corner; the headroom table of the README.
   * - 4
     - The tuning figure is not tied to 16 to 48 MHz, so it can pass with
       excess error or with the range missing.
     - serious
     - inl_pct is computed from transistor runs over the points between the
       16 and 48 MHz crossings and always divided by 32 MHz; the bench gives
       no figure when the sweep misses either frequency.
     - tuning at every corner; tests/test_measure.py (a sweep that misses
       either end fails, the divisor is 32 MHz).

Review of the first circuit
---------------------------

Figures under "Covered by" name their run: CI is ``signoff run
signoff/bosrin.toml`` as ``.ci/run`` ran it (the README gives the commit),
crossings and drift are ``make crossings`` and ``make drift`` (doc/crossings.rst).
Frequency, tuning and start-up figures come from the extracted ring core with
the other blocks as schematic; pn_model and the headroom table use the
schematic core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At a fixed code the frequency fell about 840 ppm/K: osc at code 32,
       vctrl 0.30 V gave +2.3 to +3.1% at 0 C and -3.5% at 70 C, 1.62 V
       against 27 C, 1.8 V at tt, and +3.4% and -3.8% at ss. The V2I
       current follows 1/R while the swing fell only 276 ppm/K.
     - serious
     - The bias reference device runs near weak inversion (48/0.5), so that
       the swing falls about 0.15%/K and the ring's drift cancels; a
       res_high_po term from the swing node to vss lifts the swing with the
       supply.
     - make drift at five processes: worst +1.34% (ss, 0 C, 1.98 V), all
       within ±1.5%; the frequency row (trim) at every corner in CI.
   * - 2
     - The replica loop wrote 53 nV/rtHz onto vbp at 1 MHz, about
       -109.5 dBc/Hz from that path alone.
     - serious
     - A 300 kOhm, 15 pF low-pass between the replica amplifier and the
       ring's loads, shorted during settle and for a delay after it, with
       the amplifier at 12 times its bias while settle is high.
     - make replica-noise (.noise at vctrl 0.30 V, resistor included):
       -133.5, -135.1 and -130.6 dBc/Hz at tt, ss_cold and ff_hot;
       pn_model's vbp term; replica_loop, osc and supply_ramp in CI.
   * - 3
     - The sizing model used a white-noise factor of 1 against about 2.2
       from .noise of the kit's pair and tail.
     - moderate
     - pn_model takes the factors from .noise of one stage at each corner;
       the sizing uses the largest (2.18 pair, 2.23 tail, ff_hot) and keeps
       the 0.42/4 tail unit and the 16/1 pair (-113.3 dBc/Hz from the ring,
       model).
     - make sizing; pn_model at every corner in CI.
   * - 4
     - Converter offset: 20 samples of conv_block at tt gave a duty cycle of
       45.7 to 53.5%.
     - serious
     - Followers nfet_01v8_lvt 4/1 and PMOS pair pfet_01v8_lvt 7.4/1, about
       four times the area.
     - duty_cycle_mismatch: 10 fixed-seed samples of osc at tt in CI, 48.87
       to 51.37% (commit 2b2c67a).
   * - 5
     - The DC operating point fell back to a snapshot with the ring off
       balance, so the headroom table read unbalanced points; the replica
       cascode kept 0.08 V at 16 MHz, ff_hot.
     - moderate
     - The headroom script seeds a .nodeset from a first pass with the ring
       at balance and adds the 16 and 48 MHz crossings; the replica's output
       leg is an uncascoded mirror that reaches about 0.1 V.
     - make headroom (README); the replica cascode keeps 0.112 V at 16 MHz,
       ff_hot. What is still short is listed in ``signoff/pending``
       (headroom).
   * - 6
     - Start-up rested on matching: 10 samples at tt gave 0.93 to 2.70 us,
       and ss with low R and C 5.27 us.
     - serious
     - The boost copy of the V2I has its main copy's length (480/2 against
       120/2), so that the ratio holds over process; a phase at one times
       the bias follows the boost before settle ends; boost and settle
       outlast the replica's vbp slew at every crossing, so that the charge
       that the ring's tails give up as they leave triode lands while the
       diode is boosted. After a supply ramp only settle is held to the
       ramp's end, so that no boost switches off after it.
     - startup_mismatch in CI (0.82 to 1.32 us over 10 samples, commit
       2b2c67a); osc at ss with low R and C: 1.08 us (make crossings);
       supply_ramp in CI (at most 0.05 us after the ramp).
   * - 7
     - Supply current 0.583 mA at tt against 0.6 mA, 0.629 mA at 1.98 V.
     - moderate
     - Half-scale replica and half-scale DAC from half as many of the
       ring's unit devices.
     - supply_current in CI (0.534 mA at tt, commit 2b2c67a); osc at every
       crossing (at most 0.577 mA).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The vbp low-pass switches in before the replica loop has settled:
       with the amplifier's 10 uA leg, start-up near 3.6 us at ss_cold.
     - serious
     - The amplifier runs at 12 times its bias during settle with the filter
       shorted, the short is released only a delay after settle, and the
       resistor's noise is in replica_noise and pn_model.
     - osc (startup_us) and startup_mismatch in CI; make replica-noise.
   * - 2
     - No load width keeps 0.1 V at both tuning crossings while the
       replica's output stops at 0.2 V.
     - serious
     - Loads 3.6/0.5 and an uncascoded pull-down in the amplifier's output
       leg, so that vbp reaches about 0.1 V.
     - make headroom: the 48 MHz crossing at ss_cold keeps 0.1 V in every
       device; tuning in CI.
   * - 3
     - A 2/0.5 low-Vt PMOS falls into another model bin than 4/0.5 and would
       move the ring's swing by -1.3 to +12.6% against the replica's.
     - serious
     - The replica is two of the ring's own 3.6/0.5 loads in series, in one
       well at their middle node, with an 8/1 pair and 34 tail units.
     - trim and tuning in CI; make drift.
   * - 4
     - A frequency law linear in the tail current picks code 11 at ff
       (+3.0%).
     - serious
     - The frequency model carries the measured stage delay to other codes
       with an exponent that changes with ln I_tail, from core runs at codes
       0, 32 and 63, and the trim search runs on it.
     - trim at every corner in CI; model_check (model_agreement) at code 32,
       at the trimmed code and between the measured codes.

Review of the model and the trim search
---------------------------------------

A reviewer who had no part in them read the specification, the plan, the
trim search with its testbench and bench, the frequency model with its block
runs, and the trim and model_check benches, and worked cases with directed
Icarus runs, ngspice decks and arithmetic. No fault was found in the trim
search itself: 81 directed searches (reset at 48 points of a search, tables
from 18 to 58 MHz with 1% ripple, start held high, a one-cycle start, restart
after done) and the synthesised netlist in Icarus all ended on the right
code. The findings below are about the checks around it and the model.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The testbench never restarts a search after done, holds start high or
       sends a one-cycle start: three wrong copies of the search (done not
       cleared on start, start ignored after done, a level-triggered start)
       passed all 51 searches.
     - moderate
     - Directed sequences in the testbench for each of these.
     - logic_bench (logic_function) in CI.
   * - 2
     - ``$isunknown({trim, done})`` read known values as unknown in Icarus
       13.0, so an unrelated display block made the clean design fail, and
       the reset check could skip its value check.
     - moderate
     - Each vector is tested on its own, and every unknown output counts as
       a failure.
     - logic_bench (logic_function, logic_reset) in CI.
   * - 3
     - The frequency of the last window before the last edge accepts a clock
       that stopped: a 32 MHz clock stopped at 0.69 us of a 1.5 us run gave
       32.0 MHz, and a dying ring 30.0 MHz.
     - moderate
     - The trim bench and the model's ring runs require the last edge within
       two periods of the run's end and a full swing in the window
       (measure.live_frequency, with tests).
     - trim, model_check and pn_model in CI; tests/test_measure.py.
   * - 4
     - The model's swing and C_node cancel, it had no vctrl term, and at
       code 32 model_check compared a held-bias core run with the macro, so
       it could not test the law.
     - moderate
     - The V2I transfer and a law of its own along vctrl (core runs at
       0.10 and 0.60 V), and model_check also at codes 16 and 48 and at
       vctrl 0.20 and 0.45 V, between the measured points, taking the worst.
       C_node is printed as the effective node capacitance that the measured
       delay gives.
     - model_check (model_agreement) at every corner in CI.
   * - 5
     - Between the fitted codes the law was up to 0.38% off a core run
       (code 8 at tt), beyond the plan's 0.3% model budget.
     - minor
     - Not changed: the residue follows the code's bits rather than the
       current (doc/failures.rst), and it stays inside the 1% of the
       model_agreement row.
     - model_check between the measured points.
   * - 6
     - The model's core decks put the core first, the macro the bias path, so
       a mismatch sample drew other values for the model's core (0.06% in
       frequency on sample 1).
     - minor
     - The core decks instantiate the bias path, unpowered, ahead of the core.
     - pn_model samples (phase_noise_sigma).
   * - 7
     - ngspice reports control-section errors on stderr and exits 0, and the
       runner read stdout only.
     - minor
     - The runner reads both.
     - tests/test_open_loop.py.
   * - 8
     - logic_bench ran four Icarus jobs at once.
     - minor
     - Two.
     - logic_bench.

Checked and found sound: the count over exactly 32 reference periods, the
16-bit counter's saturation above 67 MHz, ties going to the lower code, every
register reset with no latch or initial value, a reference edge never
meeting a code change, the planted fault (a realistic slip, caught in 15 of 51
searches), and the bias path settled before its values are read.

Review of the drawn core, the model and the trim search
-------------------------------------------------------

The macro with its drawn core, model, trim search and flow was reviewed by
reading every netlist, bench, model file, the layout script and the RTL, and
by runs outside the project's configuration (the enable and supply-ramp
sequences, the timers at the passive crossings, the kit's model cards for
fingered devices, the core with its rails' resistance, an independent
phase-noise estimate, a one-device-at-a-time mismatch scan of the bias path
and an independent testbench of the trim search). The start-up findings are
repaired here; the others are taken up by the work that follows and stand as
open below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Start-up rests on two RC timers: 8.86 us at ff_hot with vctrl
       0.60 V, 3.30 us with tt transistors at 70 C and vctrl 0.60 V,
       2.27 us at ff_hot with vctrl 0.10 V; the replica amplifier at 12 times
       its bias held vbp 4 to 14 mV low until settle fell.
     - serious
     - Boost ends when vbp holds still with the tails on, the loops then run
       on their own bias with the bypasses closed for a hold timed from the
       reference current, and settled rises only while that criterion holds.
       The replica's boost keeps every current density, the vbp and vbn
       filters' capacitors are small enough for the bypassed loops
       (doc/failures.rst).
     - startup at vctrl 0.10, 0.30 and 0.60 V at every corner and
       startup_mismatch in CI; start-up at the crossings with mismatch
       samples in doc/crossings.rst, where sample 5 at ff with high R and C
       never starts: open, startup_crossing in signoff/pending. The goal of
       1.5 us is missed at ss_cold and at ff with high R and C.
   * - 2
     - The variability model leaves out the devices that make the spread.
     - serious
     - Open: the variability model of every device is built next.
     - phase_noise_sigma_model, pending.
   * - 3
     - Narrow fingers written as nf devices get a wide device's corner shift
       and mismatch.
     - moderate
     - Open: taken up with the variability model.
     - pending work.
   * - 4
     - The drawn core takes its supply from one side.
     - serious
     - Open: taken up when the bias path is drawn.
     - pending work.
   * - 5
     - The first clock pulse after enable is stretched (1.03 us high at
       ss_cold).
     - moderate
     - clk is held low until a two-latch release, set by settled on a
       falling edge of the converter's amplifier, and ready is the release
       state.
     - osc prints ready_us and first_pulse_ns at every corner; conv_block
       raises settled at a crest of its input.
   * - 6, 7, 12
     - The phase-noise estimate's overdrive, its untested assembly and its
       schematic core.
     - moderate, minor
     - Open: taken up with the variability model.
     - pending work.
   * - 8, 11
     - A lost reference leaves the trim search wrong or hung, and the SDC
       period is not the fastest clock's.
     - moderate, minor
     - Open: taken up with the trim search's time-out.
     - pending work.
   * - 9
     - The replica's stacked loads share one well tied to their middle node.
     - moderate
     - Each load in a well of its own made the ring 0.8 to 2.2% fast, moved
       the fixed-code drift to +1.64% and took tuning at ff_hot above 16 MHz
       (three arrangements in doc/failures.rst), so the loads keep one well,
       which a switch now holds at vdd while disabled. The forward bias of
       0.17 to 0.18 V carries 4 pA at ff and 70 C.
     - replica_match (make replica-match); the replica_wells row of
       signoff/pending.
   * - 10
     - Settle outlasts a supply ramp by 3.5 to 4.6 us.
     - minor
     - settle is held by a supply-ramp detector with a standing bias, which
       clears within about 0.2 us of the ramp's end, and no longer by a
       diode in weak inversion.
     - supply_ramp in CI; debug runs of a 5 us ramp (below), which still
       miss 0.5 us at ff_hot (0.51 us) and ss_cold (0.64 us); open, in
       signoff/pending as ramp_settle.

After a 20 us ramp settle falls 0.24 to 0.30 us after its end at the three
corners (debug runs of the supply_ramp deck that also wrote settle, boost and
ready, on the circuits of commit da9f238). After a 5 us ramp it falls
0.48 us after the end at tt and 0.51 us at ff_hot, and 0.64 us at ss_cold:
there the V2I cannot bias vbn until vdd passes about 1.55 V, 0.2 us before a
ramp to 1.62 V ends, and the start-up from that point takes the rest. The
supply-ramp detector's mirror was enlarged in the same commit, because its
flag rose again after ready in 8 of 30 mismatch samples (doc/failures.rst);
before that the 5 us ramp gave 0.37 and 0.41 us at tt and ff_hot.

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Windows on the filtered biases against copies have no valid
       reference.
     - serious
     - No window against a copy: boost ends on the slope of vbp itself,
       whose detector has no voltage offset, and the bypasses hold each
       filtered node on its fast node through the hold.
     - startup and startup_mismatch in CI.
   * - 2
     - The tolerances were fixed in millivolts at one operating point.
     - serious
     - The criterion is the slope of vbp, whose sensitivity in frequency
       follows the loads' overdrive as the tolerance does, and the hold
       removes the rest on the unboosted loops; startup holds 1% at vctrl
       0.10, 0.30 and 0.60 V.
     - startup at vctrl 0.10 V at every corner in CI.
   * - 3, 4
     - The variability formula's paths, and whole load units for the
       second range.
     - serious
     - Open: taken up with the variability model and the second range.
     - pending work.
   * - 5
     - More extracted blocks and runs had no CI time budget.
     - serious
     - osc runs 5 us in place of 15 us, supply_ramp 23 us in place of
       32 us and the model's ring runs 0.6 us in place of 1.2 us; the
       start-up noise takes a new value every 10 ns in place of 1 ns; the
       drawn core's configuration runs beside the macro's. The README gives
       the clean-clone time with the runs of each configuration.
     - README, Results.

Found after the reviews
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Tuning line bent: 2.54% at ss_cold over the whole 16 to 48 MHz span.
     - serious
     - Pair of 16/0.5 under sizing bounds on gain and gate charge; whole-span fit.
     - tuning at every corner; make crossing-tuning.
   * - 2
     - Start-up 6.09 us at ss, 1.62 V, 0 C, low R and C, vctrl 0.535 V: vbp still settling.
     - serious
     - Replica amplifier biased from vbn; wider vbn bypass switches.
     - make crossing-startup; make startup-sweep.
   * - 3
     - Replica loop margin read 13 degrees high: the break took xinrl's gate off rl.
     - minor
     - Series probe with double injection.
     - tests/test_open_loop.py; make crossing-replica-loop.
   * - 4
     - Tuning line 2.53% at ss, 1.62 V, 70 C, high R and C: the replica's mirror left saturation at the top.
     - serious
     - Fixed branch current beside the vbn-scaled fold sources; wide-swing cascoded mirror.
     - crossings row tuning_nonlinearity_hot_low_supply; make crossing-tuning.
   * - 5
     - Start-up 2.32 us at ff, 1.62 V, 70 C, low R and C, 0.10 V: charge left on vbn.
     - serious
     - Boost copy on its own node; narrow hold switches; vbp bypass held past settle.
     - crossings row startup_settled_bottom.
