Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only
the specification and the plan, and again later by reading the plan and the
specification alone. Each finding below names its failing case, its severity,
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
     - osc at every corner (oscillation, and oscillation_typical at tt). The
       trim bench, which shows the code found at ss, is pending.
   * - 6
     - The trim search truncates, so its error at ff_hot reaches a whole step
       and -3.17% in all.
     - serious
     - After bit 0 the search counts once more at code + 1 and keeps the
       nearer code.
     - Pending with the trim logic (logic_bench over many process offsets of
       the model, and the trim bench at every corner).
   * - 7
     - The bias-path phase noise exceeds its budget with a 0.2 us vbn filter,
       and the total reaches -109.8 dBc/Hz at ff_hot.
     - serious
     - Filter poles at 100 kHz or below with capacitors near 20 pF, vbp
       band-limited by the replica loop, and the model's bias-path term from
       .noise.
     - Pending with pn_model. The filters are built, with 20 pF on vbn
       (85 kOhm) and on vswref (100 kOhm); an AC run of the V2I with the
       tails' gates, outside the benches, put the vbn pole at 60 to 86 kHz.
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
     - Not built yet; listed in ``signoff/pending`` with the drawn core.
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
