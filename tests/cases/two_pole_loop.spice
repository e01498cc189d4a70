* A known two-pole feedback loop for the tests of benches/open_loop.py, written for them.
* The loop closes at xin's gate, whose capacitance (cgate, 4 pF) loads the driving net y:
*   T(s) = gm1 r1 / (1 + s r1 c1) * gm2 r2 / (1 + s r2 (c2 + cgate))
* with gm1 r1 = 100, a pole at 159 kHz and a second at 31.8 MHz, which a break that
* took cgate off y would place at 159 MHz.

* an inverting transconductor whose gate carries its own capacitance, as a MOSFET's does
.subckt gatecell d g s
ggm d s g s 1m
cgate g s 4p
.ends

.subckt bosrin_twopole
xin a y 0 gatecell
r1 a 0 100k
c1 a 0 10p
* non-inverting second stage into y
g2 0 y a 0 1m
r2 y 0 1k
c2 y 0 1p
.ends
