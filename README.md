# bosrin

bosrin is a 32 MHz clock source macro for wearable biopotential SoCs on
SKY130. A four-stage differential CML ring with replica-biased low-Vt PMOS
loads sets the frequency, a voltage-to-current converter (V2I) tunes the ring's
tail current from the control voltage vctrl, a 6-bit binary tail DAC gives a
one-time production trim of about 1% a step, and a self-biased amplifier with
inverters turns the ring into a CMOS clock that drives 0.5 pF. The supply is
1.62 to 1.98 V and the temperature 0 to 70 C. The ring core is drawn from the
kit's device generators by a Magic script (layout/bosrin_core.tcl), and the
macro's frequency and tuning rows run on its extraction. A SystemVerilog block
beside the macro (rtl/bosrin_trim.sv) finds the trim code by successive
approximation against a 32.768 kHz reference, and a Python model (`model/`)
gives the frequency against the code and the phase noise with its spread.
doc/datasheet.rst is the reference manual.

![Ring core layout](doc/layout.png)

The tail pair and the tail unit are sized from an analytical phase-noise
variability model (`model/`): Abidi's white-noise expression for the
differential ring and its derivatives with respect to the tail and pair
thresholds, with sigma Vth = A_VT/sqrt(WL) from the kit's mismatch
coefficients. Two bounds on the pair keep the tuning line straight: a stage
gain of at least 2 at the top of the tuning range, so that each stage still
switches, and at most 50 fF of gate, whose charge changes with the current.
The channel-noise factors are the largest that the pn_model bench measures by
.noise of one stage at the ring's balanced point over the three corners (2.18
for the pair and 2.23 for the tail, at ff_hot). `make sizing` prints the
choice, which these factors leave as it was with a factor of 1: a tail unit of
0.42/4 (68 units a stage plus the DAC), a pair of 16/0.5, an expected
-111.5 dBc/Hz at 1 MHz from the ring alone and a trimmed spread of 0.026 dB
(model figures).

## Block diagram

    vctrl -> [V2I] --vbn--> [core: 4 x (delay + DAC), crossed feedback] --outp/outn--> [conv] -> clk (0.5 pF), ready
                      |        ^ vbp                        ^ trim[5:0]
                      +-vbn-> [half-scale replica + DAC + amplifier] --vbpr--> [1.6 MOhm, 3.1 pF] --> vbp
    [bias] --ibv, settle, boost--> V2I;  --vswref, ibr, settle, boost--> replica;  --settled--> conv
      ^ vbn, vbp, ready (settling detection)
    en -> bias, V2I, replica, conv

| Block | File | Contents |
|---|---|---|
| bosrin_bias | circuits/bosrin_bias.spice | reference current from a device near weak inversion across res_high_po, so that the swing falls about 0.15%/K and cancels the ring's own drift; cascoded low-Vt mirrors; start-up; vswref = vdd - V_sw with a small supply term, through a 75 kHz filter; amplifier biases; a slope detector on vbp behind a follower, a tails-on detector on vbn and a supply-ramp detector, which end boost on the biases' own settling and hold settle for about 0.3 us after it; settled |
| bosrin_v2i | circuits/bosrin_v2i.spice | low-Vt five-transistor OTA, native follower across 15.0 kOhm, cascoded low-Vt mirror into the vbn diode, one-shot start of the mirror's gates, 250 kOhm vbn filter shorted by 8 um switches while boost is high and by 1 and 4 um ones through the hold, and driven while boost is high by a four times larger copy and diode on a node of their own |
| bosrin_replica | circuits/bosrin_replica.spice | half-scale replica half-cell from the ring's own unit devices (two 3.6/0.5 loads in series in one well at their middle node, an 8/0.5 pair, 34 tail units), a folded-cascode amplifier whose output reaches about 0.1 V, its tail and the tail's share of each fold source copies of the ring's tail units at vbn so that its bandwidth follows the ring's current, its branches and its wide-swing cascoded 16/1 mirror on a fixed 1.25 uA from the reference so that its output current follows the diode's where vbpr stands high at the bottom of the control range and does not grow with the tail at the top, where both output devices enter triode, with eleven 5 uA units of tail, fold source and cascode from the reference switched in while boost is high, and a 1.6 MOhm, 3.1 pF low-pass to vbp, shorted while settle is high and for 0.24 to 0.50 us after it falls |
| bosrin_replica_dac | circuits/bosrin_replica_dac.spice | 0.5 to 16 unit tail segments behind trim switches, the replica's half-scale DAC |
| bosrin_delay | circuits/bosrin_delay.spice | 16/0.5 NMOS pair, low-Vt triode loads, 68-unit tail, opposed MIM halves and NMOS gate capacitance |
| bosrin_dac | circuits/bosrin_dac.spice | 1 to 32 unit tail segments behind trim switches |
| bosrin_conv | circuits/bosrin_conv.spice | two NMOS followers, Bazes amplifier with a low-Vt PMOS half, inverters into 0.5 pF, two latches that hold clk low until settled and release it on a falling edge of the amplifier, ready buffer |
| bosrin_core | circuits/bosrin_core.spice, layout/bosrin_core.tcl | four delay cells and four DACs, stage 4 crossed into stage 1; drawn from the kit's device generators (doc/layout.rst) |
| bosrin | circuits/bosrin.spice | the macro |
| bosrin_trim | rtl/bosrin_trim.sv, flow/ | trim search: six successive-approximation counts of clk over 32 reference periods against 31250, then the nearer of code and code + 1 |

## Results

Figures from `signoff run signoff/bosrin.toml` as `.ci/run` ran it on a clean
clone of commit e3e00f7 with ../shared beside it and an empty HOME, with
start-up runs of the crossings beside it at the lowest priority. The run took
34 minutes on 8 cores (2065 s): the macro's configuration ran 90 simulations
for its rows in 1744 s (pn_model 33, osc 22, trim 12, the two loop benches 6
each, tuning, model_check and supply_ramp 3 each, logic_bench and logic_flow
1 each) and 5 for its three planted faults in 304 s, and the drawn core's
configuration ran beside it (DRC, LVS, extraction, core_oscillation at the
three corners and its fault, 150 s for its checks). The longest single runs
were model_check at tt (510 s), tuning (469 to 481 s, 21 points each) and
model_check at ss_cold (331 s), from the times of their run folders. The macro's
configuration ends in SIGNOFF OPEN, with phase_noise_sigma_model its one open
row (signoff/pending), and the core's in SIGNOFF PASS. osc, tuning,
supply_ramp, trim, model_check and the loop benches run on the ring core
extracted from its layout (the merged netlist of `make layout`) with the other
blocks as schematic; signoff labels these runs "on the schematic", because not
every block is drawn. pn_model runs on the schematic core. The supply-ramp
times count from the end of a 20 us ramp, and 0 means settled before it ended.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Frequency error after a trim at 27 C, 1.8 V, over 1.62 to 1.98 V and 0 to 70 C (%), extracted core | within 2.5 | -1.09 to +0.48 (code 29) | -0.86 to +1.01 (code 46; see below) | -0.88 to +0.63 (code 13) | met |
| Untrimmed frequency at code 32, vctrl 0.30 V (MHz), extracted core | 30.4 to 33.6 at tt, 25 to 45 | 32.87 | 28.81 | 38.54 | met |
| Tuning nonlinearity at code 32, largest deviation from the least-squares line over the whole 16 to 48 MHz span, share of 32 MHz (%), extracted core | at most 2 | 1.28 | 1.61 | 1.07 | met |
| Phase noise at 1 MHz after the trim (dBc/Hz), estimate from .noise (model) | at most -110 | -111.83 (code 29) | -112.40 (code 47) | -111.31 (code 13) | met |
| Phase noise at 1 MHz, stretch (dBc/Hz) | at most -114 | -111.83 | -112.40 | -111.31 | missed (stretch) |
| Phase-noise sigma, 30 mismatch samples, each trimmed (dB), model | at most 0.5 | 0.208 (eq. 8: 0.025 to 0.032) | | | met |
| Phase-noise sigma from the variability model of every device (dB) | at most 0.5 | not built | | | pending |
| Duty cycle into 0.5 pF (%) | 45 to 55 | 50.08 | 49.41 | 50.65 | met |
| Duty cycle, 10 mismatch samples (%) | 45 to 55 each | 48.19 to 50.81 | | | met |
| Start-up from en to 1% of the final frequency (us), vctrl 0.10 / 0.30 / 0.60 V | at most 2 | 1.62 / 1.41 / 1.41 | 1.77 / 1.62 / 1.68 | 1.40 / 1.29 / 1.30 | met |
| Start-up, 10 mismatch samples (us) | at most 2 each | 1.32 to 1.65 | | | met |
| Supply current (mA) | at most 0.6 at tt | 0.512 | | | met |
| Model against the macro, frequency (%), worst of six points | within 1 | -0.61 (see below) | -0.28 | +0.44 | met |
| V2I loop phase margin (deg), vctrl 0.10 / 0.60 V | at least 45 | 80.5 / 78.2 | 81.3 / 79.9 | 80.8 / 77.0 | met |
| Replica loop phase margin (deg), vctrl 0.10 / 0.60 V | at least 45 | 75.8 / 86.9 | 64.3 / 87.4 | 84.1 / 88.4 | met |
| Reference settled after a 20 us supply ramp (us) | at most 2 | 0.00 | 0.00 | 0.00 | met |
| Clock settled after a 20 us supply ramp (us) | at most 2 | 0.34 | 0.32 | 0.37 | met |
| Trim search in Icarus: failed checks, unknown outputs after reset | 0, 0 | 0, 0 | | | met |
| Trim search after the stock flow: violations, setup and hold slack (ns) | 0, at least 0 | 0, 1.894, 0.087 | | | met |

The trim bench's fixed-code runs of ss_cold at 0 C, 1.98 V (+1.01%, that
corner's worst) and at 70 C, 1.62 V and of ff_hot at 0 C, 1.62 V, and
model_check's runs at tt at code 32, at the trimmed code and at codes 16 and
48, started from ngspice's transient snapshot of the oscillating ring,
because the macro's DC operating point failed there (fixed_code_start in
signoff/pending). model_check's worst, -0.61% at code 16, is one of them:
the same deck started from the balanced operating point, with each stage's
outputs held together for DC and a 2 ns kick as in the tuning bench, reads
28.155 MHz, -0.44% against the model's 28.032 MHz (a debug run outside the
bench).

The goal of 1.5 us for start-up is missed at ss_cold at every control
voltage, at tt at 0.10 V and in one of the ten mismatch samples. Start-up ends on the biases' own settling
(doc/datasheet.rst, Start-up): boost ends when vbp holds still with the
tails on, and a hold timed from the reference current keeps the bypasses
closed for about 0.3 us after it, the vbp filter's for 0.24 to 0.50 us more.

The drawn core's own configuration (signoff/bosrin_core.toml) passed DRC, LVS,
extraction, core_oscillation and its planted fault in the same run: 32.88,
29.15 and 38.60 MHz at code 32 on signoff's extraction with one device a finger, against 32.87,
28.81 and 38.54 MHz on the merged netlist (doc/layout.rst explains the difference at ss_cold).

The loop benches (benches/open_loop.py) break the V2I loop at its
follower's gate and the replica loop at its amplifier's input xinrl with a
voltage source in series with the gate and a current source at the gate,
both zero at DC, and take the loop gain from one AC injection through each
(double injection, after Middlebrook and Tian et al.), so the gate keeps
loading its driving net.

The trim bench runs the trim search (rtl/bosrin_trim.sv) in Icarus on the
frequency model's 64 frequencies at the row's process, 27 C and 1.8 V, and
then simulates the macro at the code it finds at each supply and temperature.
The model (model/frequency.py, doc/datasheet.rst) takes every parameter from
block runs at the same corner (benches/model_parameters.py): the bias path at
its operating point, the extracted core's tail and DAC currents and V2I
transfer at balance, and its stage delay at code 32 and at the ends of the
code and vctrl axes. model_check compares it with the whole macro at code 32,
at the trimmed code, at codes 16 and 48 and at vctrl 0.20 and 0.45 V, and
prints the worst error.

The phase-noise figure is Abidi's white-noise expression with each corner's
channel-noise factors and overdrives from .noise of one stage at balance,
plus the bias path as frequency modulation, at the code that the search finds
on the run's own model, so that every corner and every mismatch sample is
trimmed to 32 MHz first. Each mismatch sample also prints the variability
model of Khalek, Mostafa and Anis (section 3.1, eq. 8 for a trimmed ring): the
derivatives of Abidi's expression with respect to the pair and tail
thresholds at the sample's own operating point, with A_VT measured in the same
run from 64 copies of stage 1's pair and tail devices at their balanced bias.
That model covers the stage's own thresholds only, and gives 0.025 to
0.032 dB. The spread that the row measures, 0.208 dB, is larger, because a
sample's bias path moves the swing (0.324 to 0.370 V over the 30 samples) and
the tail current (66.3 to 73.7 uA) at which the trimmed ring runs, and the
ring term follows both. pn_model's model runs on the schematic core, whose
search ends on the extracted core's code at tt and ff_hot and one code above
it at ss_cold (29, 47 and 13 against 29, 46 and 13).

pn_model also writes pn_spectrum.csv in its run folder, from 10 kHz to
10 MHz: the ring term falls as 1/offset^2, and the bias term comes from a .noise
sweep of the same path. At tt the bias path, with its flicker noise, takes over
below about 170 kHz, and at 10 kHz nearly all of it comes through vbp, below
the 35 kHz pole of its filter (doc/phase_noise.png).

The planted faults are [[fault]] entries of signoff/bosrin.toml, each a patch
that signoff applies to a copy: the replica's DAC bits tied to vss instead of
the trim pins (tests/faults/replica_dac_low.patch, oscillation_typical), the vbp filter
capacitor with drain and gate swapped, which leaves the replica's noise on the
loads almost unfiltered (tests/faults/vbp_filter_cap_off.patch, phase_noise
at every corner), the trim search without its final round-to-nearest count
(tests/faults/trim_no_round.patch, logic_function), and the drawn core's
missing bit-5 via (tests/faults/dac_msb_via.patch, LVS of
signoff/bosrin_core.toml).

The fixed-code drift that the frequency row allows for (finding 1 of the
first circuit's review) is within ±1.5% at every process, worst +1.37% at
ss, 0 C, 1.98 V (`make drift`, extracted core, circuits of commit 054d014;
table in doc/crossings.rst). At four of its 25 points, and at two trim points
and one model_check point of the clean-clone run, the bench's DC operating
point fell back to ngspice's transient snapshot of the oscillating ring;
that start of the fixed-code runs stands open in `signoff/pending`.

![Tuning at code 32](doc/tuning.png) ![Start-up at tt](doc/startup.png)

![Frequency after the trim](doc/trim_temperature.png)

The plots are drawn by `make plots` (doc/plots.py): tuning, start-up (at
vctrl 0.10, 0.30 and 0.60 V, with ready marked) and phase noise from the
clean-clone run above, and the one after the trim from `make trim-sweep` on
the circuits of commit d76b957, which was not redrawn.

## Use

The two commands below do the whole set-up on a machine with ngspice, the
SKY130 kit under `$PDK_ROOT` and `signoff`.

    make typical    # draws and extracts the ring core, then simulates the macro at tt and prints its figures
    make test       # the same core, the measurement tests, then signoff run on both configurations whole

`.ci/run` installs what is missing and runs `make test`.

The project needs `signoff` (`signoff help`), the sign-off tool that judges
every row of the specification at the three corners: signoff/bosrin.toml for
the macro, signoff/bosrin_core.toml for the drawn ring core (DRC, LVS,
extraction and core_oscillation). Only a last line of SIGNOFF PASS is signed
off. `signoff/pending` lists what is still open: the phase_noise_sigma_model
row, whose variability model is not built yet, and items that signoff does
not judge: the plan's headroom rule (below), the replica loads' own wells
(doc/failures.rst), settle's end within 0.5 us of a 5 us supply ramp, which
is missed at ff_hot and ss_cold (doc/design_review.rst), a mismatch sample
at ff with high R and C that never starts, and the fixed_code bench's start
from a DC operating point that can fall back to a transient one
(doc/crossings.rst).

Other targets:

- `make layout` draws the ring core from layout/bosrin_core.tcl into
  build/layout/, extracts it with `signoff extract` and merges its parallel
  fingers into build/extracted/bosrin_core_merged.spice, which the macro's
  benches simulate (`make gds` draws it alone; `make layout-plot` redraws
  doc/layout.png).
- `make flow` takes the trim search (rtl/bosrin_trim.sv) through the stock
  OpenROAD flow under `$FLOW_HOME` (flow/config.mk, flow/constraint.sdc) into
  build/flow/. The logic_flow bench runs the same script in its own folder
  and prints the routing and antenna violations and the worst setup and hold
  slack of the slow and fast corners, with the SDC's 5% derate.
- `make sizing` prints the sizing model's choice.
- `make model-reference` runs the model_table bench at 27 C and 1.8 V at the
  three corners and writes tests/cases/model_reference.csv, the frequency
  tables that logic_bench runs the trim search on.
- `make trim-sweep` runs the trim bench at 1.62, 1.8 and 1.98 V and 0, 20, 45
  and 70 C at each corner's process, for the datasheet's plot.
- `make headroom` prints the headroom table below.
- `make plots` draws the datasheet's plots (doc/*.png but the layout) from
  the last `make signoff` and `make trim-sweep`; it needs matplotlib.
- `make corners` runs osc, tuning and supply_ramp at each corner through
  `signoff sim`; `make blocks` runs the bias, V2I and converter block benches
  at tt, which no row of the specification reads.
- `make replica-noise` prints the noise that the replica path puts on the
  ring loads' gate at 1 MHz, from .noise at each corner.
- `make replica-match` prints the ring's swing beside the replica's at code
  32 and vctrl 0.10, 0.30 and 0.60 V at each corner (replica_match bench,
  which no row reads). The ring's swing is vdd less the mean of the minima of
  stage 2's outputs over the last whole cycles, the replica's is vdd less its
  low level rl.
- `make crossings` and `make drift` run the corner crossings and the
  fixed-code drift table of doc/crossings.rst, outside CI; `make
  crossing-tuning`, part of the first, runs the crossings' tuning row at
  ss, 1.62 V, 70 C, high R and C (tuning_nonlinearity_hot_low_supply) and
  then the tuning bench at 1.62 and 1.98 V and 0 and 70 C with the process
  and passives of each corner, and
  `make crossing-startup`, also part of it, the crossings' two rows of
  start-up against the frequency that the macro settles to (startup_settled,
  20 us from en): with low R and C at 1.62 V and vctrl 0.535 and 0.57 V, and
  at vctrl 0.10 V at the four crossings of supply and passives and sf. The
  crossings' row of the replica loop's phase margin at ss, 1.98 V, 0 C,
  high R and C and vctrl 0.10 V is judged in the loop run of `make
  crossings` at that crossing, and `make crossing-replica-loop` runs it
  alone.
- `make startup-sweep` runs osc at vctrl 0.10 to 0.60 V at the three
  corners and the four crossings of supply and passives.

## Ports

| Port | Direction | Range | Description |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | single supply |
| en | input | CMOS | high runs the oscillator, low leaves only leakage |
| vctrl | input | 0.10 to 0.60 V | control voltage, nominal 0.30 V |
| trim5 to trim0 | input | CMOS | offset-binary trim code, 32 is nominal |
| clk | output | CMOS | clock into 0.5 pF, low until ready rises, first pulse whole |
| ready | output | CMOS | high once the bias block's settled has risen and clk is released, low while en is low; drives one gate and its wire |

clk stays low after en until the bias block's settled has risen, and then
starts on a whole pulse. The converter samples settled into one latch while
its amplifier's output is high and copies it into a release latch while that
output is low, so clk is released just after a falling edge, half a period
before its first rise. Both latches are cleared while en is low, power up
cleared with en tied high, and stay set until en falls. ready is the release
latch's state, buffered for one gate and its wire. doc/datasheet.rst
(Start-up) describes the sequence.

The osc bench prints ready_us, from en to ready, and first_pulse_ns, the
width of clk's first high pulse, both at vdd/2. A run in which settle rises
again after ready fails. At code 32 (osc, extracted core, the clean-clone run
of commit e3e00f7):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ready after en (us), vctrl 0.10 / 0.30 / 0.60 V | 1.51 / 1.37 / 1.38 | 1.65 / 1.57 / 1.65 | 1.30 / 1.25 / 1.28 |
| first high pulse of clk (ns), vctrl 0.30 V | 15.24 | 17.17 | 13.24 |
| high time of the steady clock (ns), vctrl 0.30 V | 15.24 | 17.15 | 13.14 |

The conv_block bench runs the converter alone from 32 MHz sine inputs, with
settled raised through 1 kOhm at a crest of the input, and prints ready_ns
(from settled) and first_pulse_ns: 9.87 and 15.65 ns at tt, 10.65 and
15.30 ns at ss_cold, 9.50 and 15.77 ns at ff_hot (schematic, signoff sim of
commit 162adf1, whose converter is the one here).
Each first pulse is within 5 ps of the block's steady high time.

The trim search, bosrin_trim (rtl/bosrin_trim.sv), sits beside the macro:

| Port | Direction | Description |
|---|---|---|
| clk | input | the macro's clock, which also clocks the search |
| reference | input | 32.768 kHz reference clock, asynchronous, synchronised inside |
| reset | input | active high, asserted asynchronously, released in step with clk |
| start | input | a rising edge starts a search |
| trim[5:0] | output | the code under test during a search and the result after it, 32 after reset |
| done | output | high from the end of a search until the next start or reset |

## Headroom

The plan asks every device to keep 0.1 V beyond its saturation or triode edge
at code 32 at the 48 MHz crossing of the tuning sweep at ss_cold and at its
16 MHz crossing at ff_hot (vctrl interpolated between the tuning bench's
points in the clean-clone run of commit 054d014). Its two extremes, ss_cold at
vctrl 0.60 V with code 63 and ff_hot at 0.10 V with code 0, are only required
to oscillate, and the table gives them for reference. It lists, for each
block and case, the two devices nearest their edge, with the margin taken as
the distance of |Vds| from the model's |Vdsat|. Devices that are off, MOS
capacitors, closed switches (under 50 mV) and logic gates are left out, and
so are the comparators and timer switches of the start-up sequence, the V2I's
mirror kick and the replica's boost switches, which sit at a rail or at their
trip point. The table is printed by `make headroom` (benches/headroom.py, run
on the circuits of commit e3e00f7, which are the ones here) from DC operating points
of the whole macro with the benches' stimulus, on the schematic, seeded from
a settling transient so that the ring sits at balance.

The rule is missed at the crossings in these places, which stand in
`signoff/pending`:

- At the 16 MHz crossing at ff_hot the bias block's cascoded mirror (xdiode,
  xcopy) keeps 0.048 and 0.059 V, and the V2I's diode-side cascode (xdiodec)
  runs in triode 0.065 V from its edge. On the diode side of these mirrors
  the two devices' margins add up to the mirror's own gate voltage, which is
  small at that low current and 70 C. Four attempts that raised it are in
  doc/failures.rst. The two that repaired the bias block were taken out,
  because its reference then settled more slowly after its start-up kick:
  start-up took 3.49 us at ss with low R and C under the former timers, and
  4.62 us at ff_hot and vctrl 0.60 V under the present sequence.

At the 48 MHz crossing at ss_cold, which the straighter tuning line moved
from 0.58 to 0.56 V, every device keeps its 0.1 V; the nearest are the bias
mirror (0.101 V) and the V2I's control mirror (0.104 V), and the replica
amplifier's tail and fold source keep 0.168 and 0.183 V. At the 16 MHz
crossing at ff_hot the replica amplifier's output cascode keeps 0.110 V.

At the extremes, the replica amplifier's output cascode keeps 0.007 V and the
replica load 0.067 V at ff_hot, code 0 and vctrl 0.10 V, and at ss_cold, code
63 and vctrl 0.60 V one of the converter's self-biased tails keeps 0.067 V,
which the plan excludes. The converter's duty cycle holds at every corner and
crossing.

| case | block | device | region | Vds (V) | Vdsat (V) | margin (V) |
|---|---|---|---|---|---|---|
| ss_cold, vctrl 0.6 V, code 63 | bosrin_conv | xconv.xtailp | triode | 0.120 | 0.187 | 0.067 (short) |
| ss_cold, vctrl 0.6 V, code 63 | bosrin_v2i | xv2i.xcopy | sat | 0.239 | 0.144 | 0.095 (short) |
| ss_cold, vctrl 0.6 V, code 63 | bosrin_v2i | xv2i.xdiode | sat | 0.240 | 0.144 | 0.096 (short) |
| ss_cold, vctrl 0.6 V, code 63 | bosrin_bias | xbias.xcopy | sat | 0.183 | 0.083 | 0.101 |
| ss_cold, vctrl 0.6 V, code 63 | bosrin_bias | xbias.xdiode | sat | 0.187 | 0.083 | 0.105 |
| ss_cold, vctrl 0.6 V, code 63 | bosrin_replica | xreplica.xatail | sat | 0.451 | 0.307 | 0.144 |
| ss_cold, vctrl 0.6 V, code 63 | bosrin_replica | xreplica.xsrcb | sat | 0.340 | 0.191 | 0.149 |
| ss_cold, vctrl 0.6 V, code 63 | bosrin_replica_dac | xrdac.xseg0b | triode | 0.090 | 0.301 | 0.211 |
| ss_cold, vctrl 0.6 V, code 63 | bosrin_dac | xcore.xdac1.xseg5 | sat | 0.552 | 0.308 | 0.244 |
| ss_cold, vctrl 0.6 V, code 63 | bosrin_dac | xcore.xdac2.xseg5 | sat | 0.552 | 0.308 | 0.244 |
| ss_cold, vctrl 0.6 V, code 63 | bosrin_delay | xcore.xstage1.xtail | sat | 0.560 | 0.308 | 0.252 |
| ss_cold, vctrl 0.6 V, code 63 | bosrin_delay | xcore.xstage2.xtail | sat | 0.560 | 0.308 | 0.252 |
| ss_cold, vctrl 0.6 V, code 63 | bosrin_replica_dac | xrdac.xseg0a | sat | 0.543 | 0.214 | 0.329 |
| ss_cold, vctrl 0.6 V, code 63 | bosrin_conv | xconv.xpairpp | sat | 0.566 | 0.144 | 0.421 |
| ff_hot, vctrl 0.1 V, code 0 | bosrin_replica | xreplica.xcasa | sat | 0.121 | 0.115 | 0.007 (short) |
| ff_hot, vctrl 0.1 V, code 0 | bosrin_bias | xbias.xdiode | sat | 0.156 | 0.108 | 0.048 (short) |
| ff_hot, vctrl 0.1 V, code 0 | bosrin_bias | xbias.xcopy | sat | 0.167 | 0.108 | 0.059 (short) |
| ff_hot, vctrl 0.1 V, code 0 | bosrin_replica | xreplica.xloadbottom | triode | 0.220 | 0.287 | 0.067 (short) |
| ff_hot, vctrl 0.1 V, code 0 | bosrin_v2i | xv2i.xdiodec | triode | 0.051 | 0.119 | 0.068 (short) |
| ff_hot, vctrl 0.1 V, code 0 | bosrin_v2i | xv2i.xloadn | sat | 0.195 | 0.089 | 0.106 |
| ff_hot, vctrl 0.1 V, code 0 | bosrin_conv | xconv.xtailn | sat | 0.288 | 0.141 | 0.147 |
| ff_hot, vctrl 0.1 V, code 0 | bosrin_delay | xcore.xstage1.xloadn | triode | 0.110 | 0.368 | 0.258 |
| ff_hot, vctrl 0.1 V, code 0 | bosrin_delay | xcore.xstage1.xloadp | triode | 0.110 | 0.368 | 0.258 |
| ff_hot, vctrl 0.1 V, code 0 | bosrin_conv | xconv.xpairnn | sat | 0.524 | 0.175 | 0.349 |
| ss_cold, vctrl 0.5586 V, code 32 | bosrin_bias | xbias.xcopy | sat | 0.183 | 0.083 | 0.101 |
| ss_cold, vctrl 0.5586 V, code 32 | bosrin_v2i | xv2i.xcopy | sat | 0.243 | 0.139 | 0.104 |
| ss_cold, vctrl 0.5586 V, code 32 | bosrin_v2i | xv2i.xdiode | sat | 0.244 | 0.139 | 0.104 |
| ss_cold, vctrl 0.5586 V, code 32 | bosrin_bias | xbias.xdiode | sat | 0.187 | 0.083 | 0.105 |
| ss_cold, vctrl 0.5586 V, code 32 | bosrin_conv | xconv.xtailp | triode | 0.099 | 0.211 | 0.112 |
| ss_cold, vctrl 0.5586 V, code 32 | bosrin_replica | xreplica.xatail | sat | 0.465 | 0.297 | 0.168 |
| ss_cold, vctrl 0.5586 V, code 32 | bosrin_replica | xreplica.xsrcb | sat | 0.368 | 0.185 | 0.183 |
| ss_cold, vctrl 0.5586 V, code 32 | bosrin_dac | xcore.xdac1.xseg5 | sat | 0.588 | 0.298 | 0.290 |
| ss_cold, vctrl 0.5586 V, code 32 | bosrin_dac | xcore.xdac2.xseg5 | sat | 0.588 | 0.298 | 0.290 |
| ss_cold, vctrl 0.5586 V, code 32 | bosrin_delay | xcore.xstage1.xtail | sat | 0.597 | 0.298 | 0.299 |
| ss_cold, vctrl 0.5586 V, code 32 | bosrin_delay | xcore.xstage2.xtail | sat | 0.597 | 0.298 | 0.299 |
| ss_cold, vctrl 0.5586 V, code 32 | bosrin_replica_dac | xrdac.xseg5 | sat | 0.666 | 0.298 | 0.368 |
| ss_cold, vctrl 0.5586 V, code 32 | bosrin_conv | xconv.xpairpp | sat | 0.620 | 0.151 | 0.469 |
| ff_hot, vctrl 0.1048 V, code 32 | bosrin_bias | xbias.xdiode | sat | 0.156 | 0.108 | 0.048 (short) |
| ff_hot, vctrl 0.1048 V, code 32 | bosrin_bias | xbias.xcopy | sat | 0.167 | 0.108 | 0.059 (short) |
| ff_hot, vctrl 0.1048 V, code 32 | bosrin_v2i | xv2i.xdiodec | triode | 0.054 | 0.119 | 0.065 (short) |
| ff_hot, vctrl 0.1048 V, code 32 | bosrin_replica | xreplica.xcasa | sat | 0.217 | 0.107 | 0.110 |
| ff_hot, vctrl 0.1048 V, code 32 | bosrin_v2i | xv2i.xloadn | sat | 0.203 | 0.089 | 0.114 |
| ff_hot, vctrl 0.1048 V, code 32 | bosrin_conv | xconv.xtailn | sat | 0.278 | 0.142 | 0.136 |
| ff_hot, vctrl 0.1048 V, code 32 | bosrin_replica | xreplica.xloadbottom | triode | 0.208 | 0.361 | 0.153 |
| ff_hot, vctrl 0.1048 V, code 32 | bosrin_delay | xcore.xstage1.xloadn | triode | 0.120 | 0.450 | 0.330 |
| ff_hot, vctrl 0.1048 V, code 32 | bosrin_delay | xcore.xstage1.xloadp | triode | 0.120 | 0.450 | 0.330 |
| ff_hot, vctrl 0.1048 V, code 32 | bosrin_conv | xconv.xpairnn | sat | 0.537 | 0.176 | 0.361 |
| ff_hot, vctrl 0.1048 V, code 32 | bosrin_dac | xcore.xdac1.xseg5 | sat | 1.067 | 0.164 | 0.903 |
| ff_hot, vctrl 0.1048 V, code 32 | bosrin_dac | xcore.xdac2.xseg5 | sat | 1.067 | 0.164 | 0.903 |
| ff_hot, vctrl 0.1048 V, code 32 | bosrin_replica_dac | xrdac.xseg5 | sat | 1.132 | 0.164 | 0.968 |

## Documents

- `doc/datasheet.rst`: the reference manual, with the electrical characteristics over the corners
- `doc/design_review.rst`: findings of the design reviews, with their tests
- `doc/failures.rst`: design failures met on the way, with cause and fix
- `doc/layout.rst`: floorplan, matching, wiring and checks of the drawn ring core
- `doc/crossings.rst`: the blocks at the corner crossings, and the fixed-code drift
