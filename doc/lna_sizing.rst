==========
LNA sizing
==========

1 Scope
=======

This note gives the sizing of the LNA and the figures that sign-off
returned for it. The topology is the one of the plan, section 3. Sections 2
to 7 give the hand calculation of the first cut, which set the bias point,
the device counts, Ld and the fixed parts. SASHA now writes
``design/lna/sizes.tcl`` from ``spec/lna.spec``, and section 12 compares
its sizes with those of the first cut. Sections 8, 9 and 11 give the
figures of the sizes that SASHA writes on the floor plan of section 11.
Device data come from ngspice operating points on the kit's npn13G2 model,
and the spirals follow the project's stated model in
``models/inductors.lib``.

2 Bias and current budget
=========================

The supply current row allows 2.0 mA for every one of 20 mismatch samples.
The block draws the collector current of Q1, the reference current and twice
IREF in the CMOS mirror.

The kit gives each npn13G2 instance a 10 percent sigma of area. Q1 is eight
instances of two emitters and the reference is two instances of one emitter,
so the device ratio N is 8 and the sigma of the current ratio is
10 percent times sqrt(1/8 + 1/2), or 7.9 percent. The budget with the plan's
margin of 2.6 sigma is then

    Ic1 (1 + 2.6 x 0.079) + Ic1 / 8 + 2 x 20 uA = 2.0 mA,

which gives Ic1 of 1.47 mA. The design takes 1.4 mA. The PMOS mirror copies
IREF ten times into the reference, 200 uA, of which the base currents take a
few percent. A four-instance reference of single emitters would lower the
sigma to 6.1 percent but needed Q1 at four emitters per instance, whose larger
base-emitter capacitance cost more gain than the current it saved.

RB of 5.1 kohm isolates the base. Rcomp of N times RB, 40 kohm, sits between
the collector and the base of the reference, so that the base currents of the
reference and of Q1 drop equal voltages (plan, section 3.2). Cref of 0.6 pF
holds the collector of the reference at AC ground, so that RB loads the base
only with its own noise current. The resistances are the kit's rppd figures
of 260 ohm per square and 70 ohm um at the heads.

3 Input device at the bias point
================================

The table gives the small-signal data of Q1 at 1.4 mA, typical corner, from
the device characterisation of ``sasha/bin/sasha size spec/lna.spec``, which
keeps its decks under ``build/sasha/lna``. Q1 is eight instances of two
emitters. VCE is set by Q2 with its base at the supply. ``doc/sasha.rst``
names the model quantities behind each figure.

==================  ===========  ======================================
Quantity            Value        Source
==================  ===========  ======================================
VCE                 0.369 V      operating point of Q1 under Q2
gm                  51.17 mS     intrinsic gm of the VBIC model
Cpi                 56.77 fF     base-emitter charge
Cmu                 33.60 fF     intrinsic and extrinsic base-collector
Cex                 136.9 fF     cap_cmim of 9.5 um square
Ct                  227.3 fF     Cpi + Cmu + Cex
wT                  2.25e11 1/s  gm / Ct, an effective fT of 35.8 GHz
rb                  6.09 ohm     rbx and the intrinsic base at the bias
re                  1.78 ohm     the model card's re
beta                800          DC current gain
fT                  90.1 GHz     gm / (2 pi (Cpi + Cmu))
fT, AC run          95.9 GHz     unity current gain frequency
==================  ===========  ======================================

The first cut of this note took Cmu as 7.2 fF, since it counted the
extrinsic base-collector charge into Cpi. The corrected Ct is 6 percent
larger and lowers wT Le by the same amount.

4 Input ladder from the board side
==================================

The ladder is solved from the base outward, one element at a time, at
2.44 GHz. The emitter inductance is the spiral Le, 1.50 nH in the stated
model at an inner diameter of 170 um, plus the four GNDE bond wires in
parallel, 0.25 nH. The impedance at the base is
rb + re + wT Le + j (w Le - 1 / (w Ct)), with the figures of section 3.

==========================  ==================  ============================
Step                        Element             Impedance (ohm)
==========================  ==================  ============================
base of Q1                  wT Le, Ct, Le       401.9 - j260.2
after Cin                   1.00 pF in series   401.9 - j325.4
after the pad               100 fF to ground    153.0 - j280.0
after the bond wire         1 nH and 1 ohm      154.0 - j264.7
after the pin               100 fF to ground    75.8 - j201.0
==========================  ==================  ============================

A series inductance of 13.1 nH would cancel the remaining reactance. The
board part Lb carries 80 fF of parallel capacitance for its self-resonance
at 6 GHz, so a part of 8.82 nH looks like 10.6 nH with 4.9 ohm of loss at
2.44 GHz, and the hand ladder ends at 80.7 - j39.0 ohm on the board side.
The pad and pin capacitances step the real part down by a factor of almost
six, which is why the spiral is over 1 nH and not the 0.2 nH that
wT Le = 50 ohm would ask for without them (design review fault 1.9).

The sp bench at typical on the extracted netlist gave 46.3 + j1.4 ohm
(section 8). The bench ``benches/zin_base.sp`` drives the RFIN pin of the
die with an AC current inside the pad capacitance and prints the impedance
at the base of Q1. On the schematic at typical it gives 225.8 - j272.9 ohm,
as ``tests/benches.test`` case benches-11.4 prints it. The real part is 0.57
of the hand value of wT Le, so the effective transit frequency of the stage
at 2.44 GHz is near 20 GHz and not the 35.8 GHz of gm / Ct. The reactance
holds the RB branch in parallel. With RB's branch opened at RF by a choke
(case benches-11.5) the base shows 225.3 - j302.7 ohm. The cause of the
lower real part is not settled here. SASHA's comparison of the next issues
holds wT against Rs over Le from the simulated Re Zin for this reason (plan,
section 4.7).

5 Output network
================

S21 at slow_hot binds, and it follows the parallel loss resistance of the
tank. The table gives the stated spiral model for candidate Ld geometries at
2.44 GHz, with one end grounded, as ``tclsh models/spiral_table.tcl``
prints it. w and s are in um, L in nH, Rp in ohm. ``tests/spiral_table.test``
holds the row of the chosen geometry against an ngspice AC run of
``models/inductors.lib``.

==========  ==========  =====  ======  ======  ===========
w, s        d           turns  L       Q       Rp 27 / 85 C
==========  ==========  =====  ======  ======  ===========
8, 2.1      150         2      1.38    5.5     121 / 105
8, 2.1      200         3      4.04    6.9     439 / 388
12, 2.1     200         4      6.51    7.8     791 / 726
12, 2.1     220         4      7.25    7.3     828 / 765
15, 2.1     240         4      7.80    7.1     862 / 809
==========  ==========  =====  ======  ======  ===========

The draft geometry of 1.4 nH could not reach the 420 ohm that the plan names
for S21 at slow_hot. The 15 um, 240 um spiral drew a fill blocking marker
432 um across, over the 400 um of the kit's rule GFil.i, so the design takes
12 um, 220 um and four turns, whose marker is 389 um and which keeps 765 ohm
at 85 C. Larger spirals add little Rp because their own shunt capacitance
brings the self-resonance down towards the band.

The tank resonates with the shunt capacitance of Ld, the collector
capacitance of Q2, the wiring of the tank node and Cout in series with the
load. 1/(w^2 L) is 0.59 pF at 7.25 nH. Cout of 0.44 pF couples 50 ohm to the
tank. Cd is a 3 um trim capacitor of 14 fF, because the extracted wiring
already holds the capacitance that a larger Cd would add (section 7). Rout of
1 kohm from RFOUT to GND gives the output a DC path and loads it at the
frequencies where S22 would otherwise approach 1. Two cascode instances of
two emitters carry the 1.4 mA with less collector capacitance on the tank
than four.

6 Decoupling and damping
========================

Cdec of 2.4 pF with Rdec of about 150 ohm decouples VCC. Without Rdec the
capacitor would resonate with the 2 nH of the VCC and GND bond wires at
2.3 GHz. A scratch run on the schematic with Rdec lowered to 30 ohm, near
the characteristic impedance of that loop, dropped mu to 0.97 at fast_cold,
so the larger resistor stays. That run is not kept and its figure cannot be
reproduced from this repository. Ccas of 0.6 pF with Rcasd of about 300 ohm holds
the base of Q2, and Rcas of 2.2 kohm feeds it from VCC.

7 Adjustment on simulations
===========================

The runs of this section were scratch runs. Neither their decks nor the
search script are kept, so none of the figures below can be reproduced from
this repository. They record why the sizes moved, and the figures that sign
off the design are those of sections 8 and 9.

The hand-built point of the plan, section 3.7, with Cex of 300 fF, a spiral
Le of 0.8 nH and Lb of 7.8 nH, was the start of a search over Cex, the inner
diameter of Le, Lb, Cd and Cout. Each step ran the sp bench network on a
scratch copy of the schematic at the five corners and kept the point with
the largest S21 at its worst corner while the worst S11 in the band stayed
below -14 dB.

The extracted netlist then moved three things. Its wiring tuned the tank
down to 2.1 GHz at slow_hot, which cost 1.4 dB of S21 until Cd and Cout were
reduced. It raised the reverse transmission enough to take mu to 0.97 near
3.6 GHz at the cold corners. Rout of 1 kohm in place of 2 kohm and two
cascode instances in place of four, with the later changes to the input,
brought it back to 1.09. It shifted the input
match, which a larger Le, a larger Cex and a smaller Lb recentred. The spread
of Im Zin over the corners is about 31 ohm, from -15.5 ohm at fast_cold to
16.1 ohm at slow_hot. On the schematic at an earlier point of the search,
over 40 percent of it came from the HBT corner, and the rest from
temperature and the MIM corner in about equal parts. Lb was set
to centre that spread, so that S11 has equal margins at its two ends.

The floor plan of section 11 took about 10 fF of wiring capacitance off
RFIN and 10 fF off the base, and added about 9 fF to the emitter, which
moved Im Zin down by about 6 ohm at every corner. With Lb at 8.55 nH the
worst mismatch sample at fast_cold kept only 0.09 dB of S11 margin. Lb of
8.75, 8.80, 8.85 and 8.95 nH were tried on the extracted netlist, and
8.82 nH puts the worst samples at slow_hot and fast_cold within 0.1 dB of
each other. It costs about 0.1 dB of S21 at slow_hot.

8 Results at five corners
=========================

The table gives the figures of ``signoff run signoff/lna.toml`` on the
extracted netlist, from ``.ci/run`` on a clean clone of commit 189e064,
with the sizes that SASHA wrote from its record equations in commit
9de0888 and the floor plan of section 11. Its verdict was SIGNOFF OPEN,
with the fault emitter_area_halved_nf on the pending list as design review
fault 1.12 expects. Zin is the post script's figure of the same run, from
``build/signoff/lna/spec/sp/CORNER/post.log``.

=========  ========  =======  ========  =====  ==========  ===========
Corner     S21 (dB)  NF (dB)  S11 (dB)  mu     Zin (ohm)   Supply (mA)
=========  ========  =======  ========  =====  ==========  ===========
typical    18.11     1.47     -17.59    1.100  43.6+j3.0   1.609
slow_cold  18.95     1.24     -16.42    1.092  46.8+j7.1   1.552
slow_hot   16.67     2.03     -11.02    1.092  41.3+j18.1  1.601
fast_cold  19.03     1.04     -12.79    1.109  45.7-j15.7  1.606
fast_hot   17.02     1.64     -17.16    1.109  41.2-j3.3   1.659
=========  ========  =======  ========  =====  ==========  ===========

The limits are at least 15 dB of S21, at most 3.5 dB of NF, at most -10 dB of
S11 over 2.4 to 2.4835 GHz, mu of at least 1 from 0.1 to 10 GHz and at most
2.0 mA of supply current. S21 at slow_hot binds with 1.7 dB of margin, and
S11 at slow_hot follows with 1.0 dB. The figures hold with Lb within +/-2
percent of 8.9 nH, at the Q and self-resonance of ``board.spice``. The sizes
of commit 9de0888 differ from the earlier ones of this note in Le, 1.386 nH
in place of 1.382 nH, and Lb, 8.90 nH in place of 8.78 nH, and the match
moved 2 to 4 ohm towards the inductive side at every corner.

The dc bench of the same run gave the operating point of Q1 below. ic_q1 is
the current of the GNDE return, which is the emitter current of Q1 and
exceeds its collector current by under 0.4 percent.

=============  ===========  ==========  ==========
Corner         ic_q1 (mA)   vbe_q1 (V)  vce_q1 (V)
=============  ===========  ==========  ==========
typical        1.377        0.786       0.359
slow_cold      1.327        0.857       0.296
slow_hot       1.375        0.737       0.391
fast_cold      1.367        0.845       0.314
fast_hot       1.418        0.720       0.419
=============  ===========  ==========  ==========

VCE of Q1 lies below the 0.4 V at which the npn13G2 model card's valid range
starts, at every corner but fast_hot. The figures there rest on the VBIC
model outside its measured range, as the plan states in section 3.3.

The stretch rows of the same run gave 16.48 dB of S21 and 2.08 dB of NF at
slow_hot with a supply of 1.14 V, both met. The area is 306758 um2, which
misses the 150000 um2 stretch goal, since the two spirals side by side span
over 700 um.

The ip3 and p1db benches ran in the same run. The table gives their
figures on the extracted netlist. IIP3 is the lesser of the intercepts of
the two third-order products, each taken against the tone beside it, and
it refers to the available power per tone of the 50 ohm source. The slopes
are those of the tone and of the product on the side that gives the lesser
intercept, over the three input levels. The peak VCE of Q2 is taken at the
largest step of the p1db bench, -14 dBm.

=========  ===========  ==========  ==========  ===========  ===============
Corner     IIP3 (dBm)   Fund slope  IM3 slope   P1dB (dBm)   VCE of Q2 (V)
=========  ===========  ==========  ==========  ===========  ===============
typical    -11.92       0.977       2.891       -19.27       1.673
slow_cold  -12.81       0.965       2.945       -20.13       1.642
slow_hot   -12.19       0.971       2.907       -19.34       1.500
fast_cold  -11.59       0.979       2.910       -19.98       1.839
fast_hot   -10.80       0.988       2.912       -18.37       1.702
=========  ===========  ==========  ==========  ===========  ===============

IIP3 meets its limit of at least -18 dBm at every corner with 5.2 dB of
margin, and P1dB its stretch goal of -28 dBm. The peak VCE of Q2 passes the
model card's 1.6 V at slow_hot alone. Plan section 3.3 asks that it stay
below 1.6 V at the largest input of the p1db bench, so this requirement of
the plan is not met. The tank swings about 1 V above VCC once the stage
compresses, and at fast_cold VCE passes 1.6 V already below P1dB, so no
choice of the largest step would meet it. A tank of lower resistance would
lower the swing but cost S21 at slow_hot, where 1.7 dB of margin is left.
No such change has been tried. The locked pending list admits no new row,
so vce_q2_peak stands in ``signoff/lna.toml`` as a stretch row, which every
sign-off run prints as missed and which gates nothing.

9 Mismatch
==========

The project's rows of ``signoff/lna.toml`` hold 20 mismatch samples at each
of the five corners to the locked limits, in the same run. The worst samples
are below.

================================  ==========  ==================  ===========
Row                               Worst       Where               Limit
================================  ==========  ==================  ===========
s21_mismatch                      16.33 dB    slow_hot sample 7   at least 15
nf_mismatch                       2.08 dB     slow_hot sample 7   at most 3.5
s11_mismatch                      -10.24 dB   slow_hot sample 7   at most -10
supply_current_mismatch           1.848 mA    typical sample 18   at most 2.0
supply_current_mismatch_corners   1.919 mA    fast_hot sample 18  at most 2.0
================================  ==========  ==================  ===========

S11 of the worst sample keeps 0.24 dB of margin, the least of any row. With
the hand Lb of 8.82 nH of section 7 the worst sample lay at fast_cold with
0.74 dB of margin, in ``.ci/run`` on commit dc0a93d. SASHA centres Lb on
the predicted worst S11 of the five corners without the samples, and its
prediction at slow_hot, -12.01 dB, lay 1.0 dB below the sign-off figure,
so Lb of 8.90 nH moved the worst sample to slow_hot. The s11_margin of the
spec is the design margin for that error and the samples together. The dc
bench with 20 samples on the schematic of commit dc0a93d, whose bias parts
equal those of this design, run as
``signoff sim signoff/lna.toml dc --schematic --samples 20 --corner CORNER``,
gave the supply current statistics below. Sigma is the sample standard
deviation of the 20 samples in ``spec/values.csv`` of each run.

=============  ==========  ===========  =========  ===================
Corner         Mean (mA)   Sigma (mA)   Max (mA)   Mean + 2.6 sigma
=============  ==========  ===========  =========  ===================
typical        1.648       0.078        1.837      1.849
slow_cold      1.588       0.075        1.785      1.784
slow_hot       1.627       0.062        1.782      1.789
fast_cold      1.654       0.089        1.875      1.886
fast_hot       1.701       0.085        1.894      1.922
=============  ==========  ===========  =========  ===================

The sigma of the supply current is 5.6 percent of the collector current at
typical, below the 7.9 percent of section 2, since the reference current does
not vary with the area of the HBTs.

10 Limitations
==============

The extracted netlist that sign-off judges carries no inductance of the
wiring. ``make wiring`` stands in for it, as section 11 and the README
state, at three corners and not at slow_cold and fast_hot. Nets at npn13G2
terminals carry no wire resistance in the project's extraction, because
Magic's resistance extraction cannot place those terminals. GND is such a
net, so the GND pin stands under the ground drop of the reference, where
the bias current of the reference leaves the block without flowing along
the rail. No extraction carries the mutual inductance of the two spirals
either. The spiral model has no field solver behind it, and its series
resistance takes the skin effect on one face of the trace, which is the
pessimistic of the two common forms.

11 Floor plan, wiring and fill
==============================

11.1 Floor plan
---------------

The spirals stand side by side with their leads down, Ld on the left and Le
on the right, and the rest of the block lies in a strip 31.8 um deep under
their lower edges. Every pin ends on the bottom edge. The markers stand
70 um apart to keep their coupling small, since no extraction carries it.

Le's emitter lead comes straight down onto the right end of the row of Q1,
where every metal from Metal3 to TopMetal2 is stacked over the emitter
line, and its other lead runs straight down to the GNDE pin. The drawn
GNDE route is 30.8 um of TopMetal2, 12 um wide, against 188 to 200 um on the
first floor plan. Q2 stands above the left end of Q1 in the same guard ring.
Its collectors feed a TopMetal2 tank line to the tank lead of Ld, where
Cout and Cd hang, so that the current that circulates between Ld and the
capacitors stays at the lead and the line carries the collector current of
Q2 alone. Cex, Cin and RFIN lie beyond the GNDE bar. The cascode base
network, RB, the reference in its own ring and the mirrors lie between the
core and the output, over the GND and VCC rails. Cdec stands in the corner
under the chamfer of Ld, beside the VCC bar.

11.2 Wiring
-----------

``make wiring`` measures each route from the GDS, adds it to a copy of the
extracted netlist as a series inductor, and as a series resistor where the
extraction has none, and runs the sp bench on it. It takes a route from the
middle of a lead or pin to the edge of a plate or strap, shares the paths
along the rows of Q1 and Q2 among their devices, and adds the climb
between metals. The inductance is that of a straight bar,
L = 0.2 l [ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l] nH, with l, w and t in mm.
The table gives ``build/wiring/wires.txt`` of the run of section 8.

==========  ================================  ===========  ==========  ========  ========
Route       From and to                       Length (um)  Width (um)  L (nH)    R (ohm)
==========  ================================  ===========  ==========  ========  ========
gnde        Le to the GNDE pin                36.6         12.0        0.0159    0.120
emitter     Le to the emitters of Q1          37.3         9.1         0.0149    0.088
vcc         Ld to the strap                   19.1         12.0        0.0062    0.060
strap       strap to Cdec                     67.3         10.1        0.0397    0.121
tank        tank lead of Ld to Cout           21.7         12.4        0.0066    0.018
rfin        RFIN pin to Cin                   1.3          9.7         0.0003    0.003
tank_line   collectors of Q2 to Ld            326.4        6.9         0.3030    0.959
==========  ================================  ===========  ==========  ========  ========

The lengths count the climb between metals, 5.3 um on GNDE and 16.8 um on
the tank line. The tank line carries the collector current of Q2, so its
0.30 nH sits in series with a current source and moves S21 little.

The next table gives the figures of ``make wiring`` with and without the
wires, from one run each. The first floor plan, with Ld above Le, ran on
commit a9f1b4f, where the sizes were still the hand sizes of the first
cut. The floor plan of section 11.1 ran in ``.ci/run`` on commit dc0a93d,
with the sizes that SASHA wrote from its stage runs. Over the 20 samples each figure is the
worst sample. Each cell gives the figure without the wires first.

=======================  =================  ===============  =================  ===============
Run                      S21 (dB)           NF (dB)          S11 (dB)           mu
=======================  =================  ===============  =================  ===============
first floor plan
typical                  17.84 / 17.28      1.453 / 1.471    -16.98 / -19.61    1.102 / 1.102
slow_hot                 15.98 / 15.49      2.005 / 2.028    -11.51 / -12.84    1.094 / 1.094
slow_hot, 20 samples     15.69 / 15.21      2.040 / 2.063    -10.69 / -11.87    1.088 / 1.088
fast_cold                19.39 / 18.76      1.014 / 1.028    -12.22 / -11.63    1.111 / 1.111
fast_cold, 20 samples    19.12 / 18.51      1.027 / 1.041    -11.27 / -10.72    1.105 / 1.105
spirals side by side
typical                  18.14 / 18.06      1.451 / 1.454    -18.81 / -19.39    1.100 / 1.100
slow_hot                 16.73 / 16.67      2.000 / 2.003    -11.64 / -11.89    1.092 / 1.092
slow_hot, 20 samples     16.43 / 16.37      2.035 / 2.038    -10.92 / -11.15    1.089 / 1.089
fast_cold                19.02 / 18.93      1.028 / 1.030    -12.07 / -11.89    1.109 / 1.109
fast_cold, 20 samples    18.71 / 18.62      1.040 / 1.042    -10.74 / -10.58    1.106 / 1.106
record equations
typical                  18.11 / 18.04      1.475 / 1.477    -17.59 / -18.10    1.100 / 1.100
slow_hot                 16.67 / 16.62      2.033 / 2.036    -11.02 / -11.25    1.092 / 1.092
slow_hot, 20 samples     16.33 / 16.27      2.076 / 2.079    -10.24 / -10.44    1.088 / 1.088
fast_cold                19.03 / 18.94      1.045 / 1.047    -12.79 / -12.59    1.109 / 1.109
fast_cold, 20 samples    18.62 / 18.53      1.056 / 1.058    -11.26 / -11.09    1.104 / 1.104
=======================  =================  ===============  =================  ===============

On the first floor plan the wires took 0.48 to 0.63 dB of S21 and moved the
worst S11 of the fast_cold samples by 0.55 dB towards the limit. On the
floor plan of section 11.1 they take 0.06 to 0.09 dB of S21 and move that
S11 by 0.16 dB, to -10.58 dB, 0.42 dB inside the limit. The rows marked
record equations ran in ``.ci/run`` on commit 189e064, with the sizes of
section 8, where the worst sample lies at slow_hot and the wires move its
S11 by 0.21 dB away from the limit, to -10.44 dB. Every locked row holds
with the wires at the three corners and the mismatch samples.

11.3 Fill
---------

The block draws NoMetFiller over the whole strip and 20 um above the lower
edges of the spirals, and the inductor2 PCell draws the nofill purposes of
Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2 over each marker.
The kit's fill macros take NoMetFiller out of the fill area of every metal
from Metal1 to TopMetal2, so no metal fill lands beside the HBTs, Cin, Cex,
RFIN, the tank line or the spirals. The rest of the block lies in the
corners and in the notch between the spirals, at least 20 um from the tank
line and from every other RF wire of the strip. Activ and GatPoly fill is
not blocked in the strip. The kit's fill keeps Activ fill 1.0 um from TRANS
and 0.42 um from Activ, and GatPoly fill 1.1 um from TRANS, Activ, pSD,
GatPoly and Cont, so neither fits inside the guard rings and both keep at
least 0.42 um from the transistors and resistors. They may sit under the
capacitors and wires, and by the coefficients of the kit's Magic rules a
floating poly square under Metal2 adds about 9 percent to the area
capacitance above it. The block does not draw the nofill purposes itself,
because the project's Magic extraction reads them as obstruction types. A
trial with the kit's NoFillerStack cell, Activ and GatPoly nofill alone,
over the core added 14.5 fF to the base net, which silicon does not have,
and a trial with the metal obstruction types painted in Magic left the
substrate on a net apart from GND, so that the extraction stopped. The
rules M1Fil.h to M5Fil.h ask 25 percent of metal and fill in every 800 um
by 800 um window, so the fill around the block must make up for the area
that it blocks. Block DRC stays clean, since signoff runs the density rules
only on cells marked for them.

12 Sizes written by SASHA
=========================

``sasha/bin/sasha size spec/lna.spec`` writes ``design/lna/sizes.tcl``, the
schematic, the symbol, ``board.spice`` and ``predicted.txt``, and the hand
sizes of the sections above are replaced. ``doc/sasha.rst``, section 6,
gives the steps. The spec keeps the first cut's fixed parts, its bias point
and its Ld, and takes the wiring capacitance of the floor plan of section
11 as stated allowances. The table compares the parts that SASHA solves
with those of the first cut.

=====================  =================  ====================  ====================
Part                   First cut          SASHA, stage runs     SASHA, records
=====================  =================  ====================  ====================
Le, inner diameter     170 um, 1.50 nH    158.27 um, 1.38 nH    158.71 um, 1.39 nH
Lb                     8.55 nH            8.78 nH               8.90 nH
Cd                     3 um, 14 fF        2.4 um, 9.0 fF        2.4 um, 9.0 fF
Cout                   17 um, 0.44 pF     15.84 um, 0.38 pF     15.84 um, 0.38 pF
RB                     9.62 um            9.77 um, 5.10 kohm    9.77 um, 5.10 kohm
Rcomp                  76.92 um           80.09 um, 40.8 kohm   80.09 um, 40.8 kohm
PMOS ratio             10                 10                    10
=====================  =================  ====================  ====================

The column SASHA, stage runs holds the sizes that SASHA solved on
interpolations of ngspice runs of the stage, up to commit 47ecb9a. The
column SASHA, records holds those of commit 9de0888, solved on the
network of the device records alone (``doc/sasha.rst``, section 6.1). No
size moved by more than 5 percent. The table gives SASHA's predicted
figures from ``design/lna/predicted.txt`` of the records beside those of
the sign-off run of section 8, at three corners. Each pair gives SASHA's
figure first and sign-off's second, Zin in ohm and the rest in dB.

=========  ==============  ==============  ===============  ==============  =============
Corner     Zin SASHA       Zin sign-off    S11              S21             NF
=========  ==============  ==============  ===============  ==============  =============
typical    44.3 + j0.8     43.6 + j3.0     -19.35 / -17.59  18.28 / 18.11   1.39 / 1.47
slow_hot   42.3 + j15.4    41.3 + j18.1    -12.01 / -11.02  16.94 / 16.67   1.92 / 2.03
fast_cold  46.0 - j18.1    45.7 - j15.7    -12.03 / -12.79  19.15 / 19.03   0.97 / 1.04
=========  ==============  ==============  ===============  ==============  =============

SASHA predicts the supply current at typical as 1.618 mA from its bias run,
where sign-off gave 1.609 mA, and VCE of Q1 as 0.361 V, where the dc bench
gave 0.359 V.
