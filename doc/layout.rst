Ring core layout
================

The ring core (bosrin_core: four bosrin_delay and four bosrin_dac) is drawn by
layout/bosrin_core.tcl, a Magic script that places the kit's device generators
and draws every wire explicitly. ``make layout`` writes
build/layout/bosrin_core.gds, and signoff/bosrin_core.toml checks it (DRC in
the kit's KLayout deck and Magic's rules, LVS, extraction with capacitance only
and the row core_oscillation on the extracted netlist).

.. image:: layout.png

The plot is generated from the built GDS by ``make layout-plot``
(doc/layout_plot.py).

Floorplan
---------

Each stage is one cell, placed four times around a routing cross 8 um wide:
stage 1 top left, stage 2 top right, stage 3 bottom right and stage 4 bottom
left. Neighbouring stages are mirror images, so every transistor keeps its
orientation up to a mirror and every stage's own wiring is identical. The
pair, loads and timing capacitors of a stage sit at the inner corner, next to
the cross, and its tail and DAC array fills the outer part. The shared rails
(vss, vbn, d0 to d5, vbp, vdd) run along the outer edges in met2 and are joined
top to bottom by met3 straps at both sides, where the ports are labelled.

The core measures 426 um by 104 um.

Matching
--------

.. list-table::
   :header-rows: 1

   * - Group
     - Arrangement
   * - Pair, 2 x 8/0.5 per side
     - dummy A B B A dummy, the right half mirrored, one finger a diffusion
   * - Loads, 3.6/0.5 low-Vt
     - dummy outp outn dummy, mirrored, in an n-well ring tied to vdd
   * - Tail and DAC units, 0.42/4
     - one array of 5 x 27 per stage with a dummy at each row end
   * - Timing MIM, 2 x 5.8 x 5.8
     - side by side and mirrored, outp on the top plate of one and outn on the other
   * - Gate capacitors, 13.1/8
     - one on each output, placed symmetrically about the MIM pair's axis

In the unit array every slot is paired with its point reflection about the
array's centre. The 65 pairs are given to the nets in proportion to their unit
counts, walking the array in row order, so that every net is spread over the
whole array and has its centroid at the centre. The centre slot holds the
single seg0 unit, and the four corners are dummies. Each row has its own
substrate tap under its vss strip, and a substrate ring encloses the array and
the switches, another the pair and the gate capacitors.

Ring wiring
-----------

The outputs leave each stage on met2 through its edge along the vertical arm of
the cross, and the inputs enter on met3 from the horizontal arm. The pins sit
where every connection across the cross is 34.2 um of centre line (met2
horizontal, met3 vertical). The crossed pair from stage 4 to stage 1 swaps its
two tracks where its wires pass each other in the cross, and both of its wires
are also 34.2 um long. The extracted wiring capacitance of the eight output
nodes is 33.9 to 34.9 fF each.

Checks
------

Two configurations read the drawn core.

signoff/bosrin_core.toml lists only bosrin_core. Its bench (fixed_code, named
osc there) runs the whole macro on signoff's own extraction of the core, and
the deck includes the other blocks as schematic, because a listed block
without layout that the bench uses would hold the row to the schematic. LVS
compares the layout with build/layout/bosrin_core.spice, which ``make layout``
writes from the delay cell, the DAC and the core (the schematic core has no
estimated wire loads any more: the extraction replaces them).

signoff/bosrin.toml gives bosrin_core its layout and, as its extracted
netlist, build/extracted/bosrin_core_merged.spice, so that osc, tuning,
fixed_code, supply_ramp, trim and the two loop benches run on the drawn core.
Magic extracts each finger as its own device, 704 in all, and the macro's
benches ran four to six times slower on that netlist than on the schematic.
``make layout`` therefore runs ``signoff extract`` and then
layout/merge_parallel.py, which merges parallel fingers (same model, length and
nets) back into multi-finger devices and drops the 72 dummies whose four
terminals sit on one net; it keeps every capacitor. The merged netlist has 84
devices. signoff matches it against the schematic and checks that it holds
at least half of its own extraction's capacitance in every run, so a stale
or damaged file fails. pn_model alone still runs on the schematic core,
because it reads the operating point of stage 1's pair and tail by name.

``signoff run signoff/bosrin_core.toml`` in the clean-clone run of commit
65b3742 passed DRC (the kit's KLayout deck and Magic's rules), LVS,
extraction (4.66 pF of wiring capacitance in all, 44357 um2 of area) and the
row core_oscillation. The table sets its figures beside osc of the macro on
the merged netlist in the same run, both at code 32 and vctrl 0.30 V with the
other blocks as schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - signoff's extraction, one device a finger (MHz)
     - merged netlist (MHz)
   * - tt
     - 32.92
     - 33.00
   * - ss_cold
     - 29.10
     - 28.84
   * - ff_hot
     - 38.85
     - 38.87

The two agree at tt and ff_hot and differ by 0.9% at ss_cold, because the
kit's continuous models scale a corner's threshold shift by
(0.035 * 7 / w + 0.965) of the instance's w: for a finger of Magic's
extraction w is 0.42 um, for a merged device (and for every multi-finger
device of the schematic blocks) it is the total width. At ss a 0.42 um finger
thus shifts 1.59 times as far as a 28.56 um device of 68 fingers, while the
V2I's vbn diode, drawn as 11.76/4 in 28 fingers on the schematic, shifts as a
wide device. The merged netlist keeps the convention of the schematic blocks,
so the mirror from the vbn diode to the tails keeps its ratio at every
corner; which of the two is nearer silicon at ss is not settled here.

Planted fault
-------------

tests/faults/dac_msb_via.patch leaves out the via that joins the bit-5 segment
line to its jog, which opens the largest DAC switch from its 32 units in every
stage. LVS reports it.
