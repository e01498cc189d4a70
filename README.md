# bosrin

bosrin is a 32 MHz clock source macro for wearable biopotential SoCs on
SKY130. A four-stage differential CML ring with replica-biased low-Vt PMOS
loads sets the frequency, a voltage-to-current converter (V2I) tunes the ring's
tail current from the control voltage vctrl, a 6-bit binary tail DAC gives a
one-time production trim of about 1% a step, and a self-biased amplifier with
inverters turns the ring into a CMOS clock that drives 0.5 pF. The supply is
1.62 to 1.98 V and the temperature 0 to 70 C.

The tail pair and the tail unit are sized from an analytical phase-noise
variability model (`model/`): Abidi's white-noise expression for the
differential ring and its derivatives with respect to the tail and pair
thresholds, with sigma Vth = A_VT/sqrt(WL) from the kit's mismatch
coefficients, together with a stage-gain bound that keeps the ring starting
from noise at the top of its tuning range. The channel-noise factors are the
largest that the pn_model bench measures by .noise of one stage at the ring's
balanced point over the three corners (2.18 for the pair and 2.23 for the
tail, at ff_hot). `make sizing` prints the choice, which these factors leave
as it was with a factor of 1: a tail unit of 0.42/4 (68 units a stage plus the
DAC), a pair of 16/1, an expected -113.3 dBc/Hz at 1 MHz from the ring alone
and a trimmed spread of 0.007 dB (model figures).

## Block diagram

    vctrl -> [V2I] --vbn--> [core: 4 x (delay + DAC), crossed feedback] --outp/outn--> [conv] -> clk (0.5 pF)
                      |        ^ vbp                        ^ trim[5:0]
                      +-vbn-> [half-scale replica + DAC + amplifier] --vbpr--> [300 kOhm, 15 pF] --> vbp
    [bias] --ibv, settle, boost--> V2I;  --vswref, ibr, settle--> replica
    en -> bias, V2I, replica, conv

| Block | File | Contents |
|---|---|---|
| bosrin_bias | circuits/bosrin_bias.spice | reference current from a device near weak inversion across res_high_po, so that the swing falls about 0.15%/K and cancels the ring's own drift; cascoded low-Vt mirrors; start-up; vswref = vdd - V_sw with a small supply term, through a 75 kHz filter; amplifier biases; settle and boost pulses from two timers |
| bosrin_v2i | circuits/bosrin_v2i.spice | low-Vt five-transistor OTA, native follower across 15.0 kOhm, cascoded low-Vt mirror into the vbn diode, vbn filter shorted during settle and driven by a four times larger copy and diode while boost is high |
| bosrin_replica | circuits/bosrin_replica.spice | half-scale replica half-cell from the ring's own unit devices (two 3.6/0.5 loads in series in one well, an 8/1 pair, 34 tail units), a folded-cascode amplifier whose output reaches about 0.1 V, and a 300 kOhm, 15 pF low-pass to vbp, shorted during settle and for a delay after it, with the amplifier at 12 times its bias during settle |
| bosrin_replica_dac | circuits/bosrin_replica_dac.spice | 0.5 to 16 unit tail segments behind trim switches, the replica's half-scale DAC |
| bosrin_delay | circuits/bosrin_delay.spice | NMOS pair, low-Vt triode loads, 68-unit tail, opposed MIM halves and NMOS gate capacitance |
| bosrin_dac | circuits/bosrin_dac.spice | 1 to 32 unit tail segments behind trim switches |
| bosrin_conv | circuits/bosrin_conv.spice | two NMOS followers, Bazes amplifier with a low-Vt PMOS half, inverters into 0.5 pF |
| bosrin_core | circuits/bosrin_core.spice | four delay cells and four DACs, stage 4 crossed into stage 1 |
| bosrin | circuits/bosrin.spice | the macro |

## Results

Figures from the schematic (no layout is extracted yet), from `signoff run signoff/bosrin.toml` as
`.ci/run` ran it on a clean clone of commit 9c1e83c (8 minutes 32 seconds on 8 cores). The supply-ramp
times count from the end of the ramp, and 0 means settled before it ended.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Untrimmed frequency at code 32, vctrl 0.30 V (MHz) | 30.4 to 33.6 at tt, 25 to 45 | 33.05 | 29.93 | 36.98 | met |
| Duty cycle into 0.5 pF (%) | 45 to 55 | 50.0 | 49.7 | 50.2 | met |
| Start-up from en to 1% of the final frequency (us) | at most 2 | 0.97 | 1.27 | 0.76 | met |
| Supply current (mA) | at most 0.6 at tt | 0.583 | | | met |
| Tuning nonlinearity, 16 to 48 MHz, share of 32 MHz (%) | at most 2 | 1.11 | 1.43 | 0.86 | met |
| V2I loop phase margin (deg), vctrl 0.10 / 0.60 V | at least 45 | 80.2 / 77.8 | 81.1 / 79.8 | 80.4 / 76.3 | met |
| Replica loop phase margin (deg), vctrl 0.10 / 0.60 V | at least 45 | 77.6 / 89.3 | 73.7 / 89.7 | 82.4 / 89.8 | met |
| Reference settled after a 20 us supply ramp (us) | at most 2 | 0.00 | 0.00 | 0.00 | met |
| Clock settled after a 20 us supply ramp (us) | at most 2 | 0.05 | 0.07 | 0.05 | met |
| Frequency error after trim, over supply and temperature (%) | within 2.5 | | | | not built yet, pending |
| Phase noise at 1 MHz (dBc/Hz) | at most -110, stretch -114 | | | | not built yet, pending |
| Phase-noise sigma after trim (dB) | at most 0.5 | | | | not built yet, pending |
| Model against transistors, frequency (%) | within 1 | | | | not built yet, pending |
| Trim search: failures, reset unknowns, flow violations, slack | 0, 0, 0, at least 0 | | | | not built yet, pending |

![Tuning at code 32](doc/tuning.png) ![Start-up at tt](doc/startup.png)

The plots are drawn by `make plots` (doc/plots.py) from the same run.

## Use

The two commands below do the whole set-up on a machine with ngspice, the
SKY130 kit under `$PDK_ROOT` and `signoff`.

    make typical    # simulates the macro at the typical corner and prints its figures
    make test       # the measurement tests, then signoff run signoff/bosrin.toml whole

`.ci/run` installs what is missing and runs `make test`.

The project needs `signoff` (`signoff help`), the sign-off tool that judges
every row of the specification at the three corners. Only a last line of
SIGNOFF PASS is signed off. The design now ends at SIGNOFF OPEN: every row
that is not met yet, and every part still to come, is listed with its reason
in `signoff/pending`.

Other targets: `make sizing` (the sizing model), `make headroom` (the table
below), `make plots` (the two plots above, from the last `make signoff`),
`make corners` (osc, tuning and supply_ramp at each corner through
`signoff sim`), `make replica-noise` (the noise density that the replica path
puts on the ring loads' gate at 1 MHz, from .noise at each corner) and
`make blocks` (the bias, V2I and converter block benches at tt, which no row
of the specification reads).

## Ports

| Port | Direction | Range | Description |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | single supply |
| en | input | CMOS | high runs the oscillator, low leaves only leakage |
| vctrl | input | 0.10 to 0.60 V | control voltage, nominal 0.30 V |
| trim5 to trim0 | input | CMOS | offset-binary trim code, 32 is nominal |
| clk | output | CMOS | clock into 0.5 pF |

## Headroom

The plan asks every device to keep 0.1 V beyond its saturation or triode edge
at ss_cold (1.62 V, vctrl 0.60 V, code 63) and at ff_hot (1.98 V, vctrl
0.10 V, code 0). The table below also gives the 48 MHz crossing at ss_cold and
the 16 MHz crossing at ff_hot at code 32 (vctrl read from the tuning bench),
where the ring must still work. It lists, for each block and case, the two
devices nearest their edge, with the margin taken as the distance of |Vds|
from the model's |Vdsat|. Devices that are off, MOS capacitors, closed
switches (under 50 mV) and logic gates are left out. The table is printed by
`make headroom` (benches/headroom.py) from DC operating points of the whole
macro with the benches' stimulus, on the schematic, with the ring at balance.

The rule is missed in three places, which stand in `signoff/pending`:

- The triode loads cannot span the 11.6 to 1 current range between the two
  plan cases. At ss_cold, code 63 and vctrl 0.60 V (about 2.6 times the
  nominal current, above 48 MHz) the replica amplifier's output, vbp, is
  driven down to 0.06 V, and at ff_hot, code 0 and vctrl 0.10 V the replica
  load sits at its triode edge. The loads are sized instead for the tuning
  range: 2.2 V_sw of overdrive at 48 MHz at ss_cold, with vbp near 0.28 V,
  and triode at 16 MHz at ff_hot, where the replica load keeps 0.07 V.
- The converter's self-biased (Bazes) amplifier settles its bias node where
  the weaker of its two tails just conducts, so one tail always sits near its
  edge (0.01 V at the 48 MHz case). The converter's duty cycle holds at every
  corner.
- The replica amplifier's cascode keeps 0.08 V at 16 MHz, ff_hot, where vbp
  is high.

| case | block | device | region | Vds (V) | Vdsat (V) | margin (V) |
|---|---|---|---|---|---|---|
| ss_cold, vctrl 0.6 V, code 63 | bosrin_conv | xconv.xtailp | sat | 0.197 | 0.151 | 0.046 (short) |
| ss_cold, vctrl 0.6 V, code 63 | bosrin_replica | xreplica.xmirrora | triode | 0.058 | 0.127 | 0.069 (short) |
| ss_cold, vctrl 0.6 V, code 63 | bosrin_replica | xreplica.xsrcb | sat | 0.298 | 0.178 | 0.120 |
| ss_cold, vctrl 0.6 V, code 63 | bosrin_v2i | xv2i.xfollow | sat | 0.283 | 0.156 | 0.128 |
| ss_cold, vctrl 0.6 V, code 63 | bosrin_v2i | xv2i.xtail | sat | 0.259 | 0.102 | 0.157 |
| ss_cold, vctrl 0.6 V, code 63 | bosrin_bias | xbias.xcopy | sat | 0.273 | 0.081 | 0.192 |
| ss_cold, vctrl 0.6 V, code 63 | bosrin_dac | xcore.xdac1.xseg5 | sat | 0.544 | 0.302 | 0.241 |
| ss_cold, vctrl 0.6 V, code 63 | bosrin_dac | xcore.xdac2.xseg5 | sat | 0.544 | 0.302 | 0.241 |
| ss_cold, vctrl 0.6 V, code 63 | bosrin_delay | xcore.xstage1.xtail | sat | 0.551 | 0.302 | 0.248 |
| ss_cold, vctrl 0.6 V, code 63 | bosrin_delay | xcore.xstage2.xtail | sat | 0.551 | 0.302 | 0.248 |
| ss_cold, vctrl 0.6 V, code 63 | bosrin_conv | xconv.xpairpp | sat | 0.439 | 0.137 | 0.302 |
| ss_cold, vctrl 0.6 V, code 63 | bosrin_bias | xbias.xsink | sat | 0.524 | 0.117 | 0.407 |
| ff_hot, vctrl 0.1 V, code 0 | bosrin_replica | xreplica.xload | triode | 0.349 | 0.350 | 0.001 (short) |
| ff_hot, vctrl 0.1 V, code 0 | bosrin_replica | xreplica.xcasa | triode | 0.180 | 0.196 | 0.016 (short) |
| ff_hot, vctrl 0.1 V, code 0 | bosrin_conv | xconv.xtailn | sat | 0.235 | 0.157 | 0.077 (short) |
| ff_hot, vctrl 0.1 V, code 0 | bosrin_v2i | xv2i.xloadn | sat | 0.194 | 0.091 | 0.103 |
| ff_hot, vctrl 0.1 V, code 0 | bosrin_v2i | xv2i.xinp | sat | 0.355 | 0.162 | 0.194 |
| ff_hot, vctrl 0.1 V, code 0 | bosrin_delay | xcore.xstage1.xloadn | triode | 0.113 | 0.350 | 0.238 |
| ff_hot, vctrl 0.1 V, code 0 | bosrin_delay | xcore.xstage1.xloadp | triode | 0.113 | 0.350 | 0.238 |
| ff_hot, vctrl 0.1 V, code 0 | bosrin_bias | xbias.xdiode | sat | 0.355 | 0.110 | 0.245 |
| ff_hot, vctrl 0.1 V, code 0 | bosrin_bias | xbias.xsink | sat | 0.460 | 0.155 | 0.305 |
| ff_hot, vctrl 0.1 V, code 0 | bosrin_conv | xconv.xpairnn | sat | 0.624 | 0.192 | 0.431 |
| ss_cold, vctrl 0.5422 V, code 32 | bosrin_conv | xconv.xtailp | sat | 0.176 | 0.166 | 0.010 (short) |
| ss_cold, vctrl 0.5422 V, code 32 | bosrin_replica | xreplica.xsrcb | sat | 0.312 | 0.178 | 0.134 |
| ss_cold, vctrl 0.5422 V, code 32 | bosrin_replica | xreplica.xsrca | sat | 0.320 | 0.178 | 0.142 |
| ss_cold, vctrl 0.5422 V, code 32 | bosrin_bias | xbias.xcopy | sat | 0.273 | 0.081 | 0.192 |
| ss_cold, vctrl 0.5422 V, code 32 | bosrin_v2i | xv2i.xfollow | sat | 0.350 | 0.149 | 0.201 |
| ss_cold, vctrl 0.5422 V, code 32 | bosrin_v2i | xv2i.xtail | sat | 0.306 | 0.102 | 0.204 |
| ss_cold, vctrl 0.5422 V, code 32 | bosrin_dac | xcore.xdac1.xseg5 | sat | 0.584 | 0.289 | 0.295 |
| ss_cold, vctrl 0.5422 V, code 32 | bosrin_dac | xcore.xdac2.xseg5 | sat | 0.584 | 0.289 | 0.295 |
| ss_cold, vctrl 0.5422 V, code 32 | bosrin_delay | xcore.xstage1.xtail | sat | 0.592 | 0.289 | 0.303 |
| ss_cold, vctrl 0.5422 V, code 32 | bosrin_delay | xcore.xstage2.xtail | sat | 0.592 | 0.289 | 0.303 |
| ss_cold, vctrl 0.5422 V, code 32 | bosrin_conv | xconv.xpairpp | sat | 0.480 | 0.145 | 0.335 |
| ss_cold, vctrl 0.5422 V, code 32 | bosrin_bias | xbias.xsink | sat | 0.524 | 0.117 | 0.407 |
| ff_hot, vctrl 0.1019 V, code 32 | bosrin_conv | xconv.xtailn | sat | 0.225 | 0.159 | 0.066 (short) |
| ff_hot, vctrl 0.1019 V, code 32 | bosrin_replica | xreplica.xload | triode | 0.349 | 0.421 | 0.072 (short) |
| ff_hot, vctrl 0.1019 V, code 32 | bosrin_replica | xreplica.xcasa | sat | 0.261 | 0.186 | 0.076 (short) |
| ff_hot, vctrl 0.1019 V, code 32 | bosrin_v2i | xv2i.xloadn | sat | 0.197 | 0.091 | 0.106 |
| ff_hot, vctrl 0.1019 V, code 32 | bosrin_v2i | xv2i.xinp | sat | 0.357 | 0.162 | 0.195 |
| ff_hot, vctrl 0.1019 V, code 32 | bosrin_bias | xbias.xdiode | sat | 0.355 | 0.110 | 0.245 |
| ff_hot, vctrl 0.1019 V, code 32 | bosrin_delay | xcore.xstage1.xloadn | triode | 0.123 | 0.422 | 0.299 |
| ff_hot, vctrl 0.1019 V, code 32 | bosrin_delay | xcore.xstage1.xloadp | triode | 0.123 | 0.422 | 0.299 |
| ff_hot, vctrl 0.1019 V, code 32 | bosrin_bias | xbias.xsink | sat | 0.460 | 0.155 | 0.305 |
| ff_hot, vctrl 0.1019 V, code 32 | bosrin_conv | xconv.xpairnn | sat | 0.637 | 0.193 | 0.444 |
| ff_hot, vctrl 0.1019 V, code 32 | bosrin_dac | xcore.xdac1.xseg5 | sat | 1.045 | 0.167 | 0.878 |
| ff_hot, vctrl 0.1019 V, code 32 | bosrin_dac | xcore.xdac2.xseg5 | sat | 1.045 | 0.167 | 0.878 |

## Documents

- `doc/design_review.rst`: findings of the design reviews, with their tests
- `doc/failures.rst`: design failures met on the way, with cause and fix
- `doc/layout.rst`: floorplan, matching and wiring of the drawn ring core
