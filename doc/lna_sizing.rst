=================================
LNA sizing, first cut
=================================

1 Scope
=======

This note gives the hand calculation behind the first cut of
``design/lna/sizes.tcl`` and the figures that sign-off returned for it. The
topology is the one of the plan, section 3. Device data come from ngspice
operating points on the kit's npn13G2 model. The spirals follow the
project's stated model in ``models/inductors.lib``. Every value of the first
cut was first set by hand and then adjusted on simulations of the schematic
and of the extracted layout, as section 7 states. SASHA now writes the sizes
file, and section 11 gives its figures.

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
extracted netlist, run through ``make all`` on commit 19172d6, with the
floor plan of section 11. Its verdict was SIGNOFF OPEN, with the iip3 row
open because its bench is not built yet.

=========  ========  =======  ========  =====  ==========  ===========
Corner     S21 (dB)  NF (dB)  S11 (dB)  mu     Zin (ohm)   Supply (mA)
=========  ========  =======  ========  =====  ==========  ===========
typical    18.33     1.46     -20.27    1.102  46.3+j1.4   1.601
slow_cold  18.61     1.23     -18.70    1.094  50.4+j4.9   1.544
slow_hot   16.44     2.01     -12.22    1.094  44.3+j16.3  1.586
fast_cold  19.86     1.04     -12.36    1.111  47.5-j17.4  1.604
fast_hot   17.86     1.62     -17.06    1.111  43.1-j4.8   1.652
=========  ========  =======  ========  =====  ==========  ===========

The limits are at least 15 dB of S21, at most 3.5 dB of NF, at most -10 dB of
S11 over 2.4 to 2.4835 GHz, mu of at least 1 from 0.1 to 10 GHz and at most
2.0 mA of supply current. S21 at slow_hot binds with 1.4 dB of margin, and
S11 at slow_hot and fast_cold follows with 2.2 dB. Zin comes from
``signoff sim signoff/lna.toml sp --corner CORNER`` on the same commit,
since the sign-off report keeps only the rows.

The dc bench, run as ``signoff sim signoff/lna.toml dc --corner CORNER`` on
the same commit, gave the operating point of Q1 below. ic_q1 is
the current of the GNDE return, which is the emitter current of Q1 and
exceeds its collector current by under 0.4 percent.

=============  ===========  ==========  ==========
Corner         ic_q1 (mA)   vbe_q1 (V)  vce_q1 (V)
=============  ===========  ==========  ==========
typical        1.368        0.786       0.359
slow_cold      1.319        0.856       0.296
slow_hot       1.360        0.737       0.391
fast_cold      1.365        0.845       0.314
fast_hot       1.411        0.720       0.420
=============  ===========  ==========  ==========

VCE of Q1 lies below the 0.4 V at which the npn13G2 model card's valid range
starts, at every corner but fast_hot. The figures there rest on the VBIC
model outside its measured range, as the plan states in section 3.3.

The stretch rows of the sign-off run gave 16.26 dB of S21 and 2.06 dB of NF
at slow_hot with a supply of 1.14 V, both met. The area is 311542 um2, which
misses the 150000 um2 stretch goal, since the two spirals side by side span
741 um. The p1db stretch row is not measured yet.

9 Mismatch
==========

The project's rows of ``signoff/lna.toml`` hold 20 mismatch samples at each
of the five corners to the locked limits, in the same run. The worst samples
are below.

================================  ==========  ==================  ===========
Row                               Worst       Where               Limit
================================  ==========  ==================  ===========
s21_mismatch                      15.91 dB    slow_hot sample 20  at least 15
nf_mismatch                       2.04 dB     slow_hot sample 11  at most 3.5
s11_mismatch                      -11.34 dB   slow_hot sample 20  at most -10
supply_current_mismatch           1.793 mA    typical sample 15   at most 2.0
supply_current_mismatch_corners   1.859 mA    fast_hot sample 15  at most 2.0
================================  ==========  ==================  ===========

S21 of the worst sample keeps 0.9 dB of margin and S11 1.3 dB, where the
worst sample at fast_cold reaches -11.39 dB. The dc bench with 20 samples on
the schematic, run as
``signoff sim signoff/lna.toml dc --schematic --samples 20 --corner CORNER``
on commit bdbb227 and again on commit 19172d6 with the same figures, gave
the supply current statistics below. Sigma is the sample standard deviation.

=============  ==========  ===========  =========  ===================
Corner         Mean (mA)   Sigma (mA)   Max (mA)   Mean + 2.6 sigma
=============  ==========  ===========  =========  ===================
typical        1.633       0.077        1.820      1.832
slow_cold      1.573       0.074        1.768      1.767
slow_hot       1.609       0.062        1.762      1.769
fast_cold      1.643       0.088        1.861      1.872
fast_hot       1.688       0.084        1.879      1.906
=============  ==========  ===========  =========  ===================

The sigma of the supply current is 5.6 percent of the collector current at
typical, below the 7.9 percent of section 2, since the reference current does
not vary with the area of the HBTs.

10 Limitations
==============

The extracted netlist carries no inductance of the wiring, and section 11
gives the drawn routes that add to it in silicon. Nets at npn13G2 terminals
carry no wire resistance in the project's extraction, because Magic's
resistance extraction cannot place those terminals. GND is such a net, so
the GND pin stands under the ground drop of the reference, where the bias
current of the reference leaves the block without flowing along the rail.
No extraction carries the mutual inductance of the two spirals either. The
spiral model has no field solver behind it, and its series resistance takes
the skin effect on one face of the trace, which is the pessimistic of the
two common forms.

11 Floor plan and fill
======================

The spirals stand side by side with their leads down, Ld on the left and Le
on the right, and the rest of the block lies in a strip 31.8 um deep under
their lower edges. Every pin ends on the bottom edge. The markers stand
70 um apart, so that the centres of the spirals are 409 um apart, about
the distance they had when Ld stood above Le, since no extraction carries
their coupling.

Le's emitter lead comes straight down onto the right end of the row of Q1,
where every metal from Metal3 to TopMetal2 is stacked over the emitter
line, and its other lead runs straight down to the GNDE pin. Q2 stands
above the left end of Q1 in the same guard ring. Its collectors feed a
TopMetal2 tank line to the tank lead of Ld, where Cout and Cd hang, so that
the current that circulates between Ld and the capacitors stays at the
lead and the line carries the collector current of Q2 alone. Cex, Cin and
RFIN lie beyond the GNDE bar. The cascode base network, RB, the reference in
its own ring and the mirrors lie between the core and the output, over
the GND and VCC rails. Cdec stands in the corner under the chamfer of Ld,
beside the VCC bar.

The table gives the drawn routes and their inductance by the bar formula
L = 0.2 l [ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l] nH, with l, w and t in mm.

========================  ================  ===========  ==========  ===========
Route                     Metal             Length (um)  Width (um)  L (nH)
========================  ================  ===========  ==========  ===========
GNDE, Le to its pin       TopMetal2         30.8         12          0.013
Emitter, Le to Q1         both top metals   16.2         12          0.005
VCC, Ld to the strap      TopMetal2         12.6         12          0.003
VCC strap to Cdec         TopMetal1         61.0         10          0.035
Tank, Ld to Cout          both top metals   about 10     6 to 12     0.003
RFIN, pin to Cin          TopMetal1         1.5          8           below 0.001
Collectors of Q2 to Ld    TopMetal2         310.8        6           0.29
========================  ================  ===========  ==========  ===========

A scratch copy of the nominal sp runs of section 8, with the tank line, the
emitter route, GNDE and the Cdec strap of the table added as inductors,
moved S21 by 0.02 to 0.04 dB down, left mu unchanged, and moved the worst
S11 from -12.36 to -12.24 dB at fast_cold and from -12.22 to -12.37 dB at
slow_hot. The tank line alone moved S21 by less than 0.02 dB. That copy is
not kept.

``make wiring`` (README, section 4) measures the same routes from the GDS
and adds them to the extracted netlist. It takes a route from the middle of
a lead or pin to the edge of a plate or strap, shares the paths along the
rows of Q1 and Q2 among their devices, and adds the climb between metals.
Its lengths therefore differ from those of the table. The tank line comes
to 305.4 um there, 16.8 um of it the climb from the collectors on Metal1 up
to TopMetal2 and down to the lead on TopMetal1, with 0.279 nH and 0.92 ohm.
With all seven routes it moved S21 down by 0.07 to 0.12 dB and NF up by at
most 0.004 dB, and left mu unchanged. The worst S11 of the mismatch samples
moved from -10.10 to -10.37 dB at slow_hot and from -10.26 to -10.14 dB at
fast_cold.

The block draws NoMetFiller over the whole strip and 20 um above the lower
edges of the spirals, and the inductor2 PCell draws the nofill purposes of
Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2 over each marker.
The kit's fill macros take NoMetFiller out of the fill area of every metal
from Metal1 to TopMetal2, so no metal fill lands beside the HBTs, Cin, Cex,
RFIN, the tank line or the spirals. 223163 of the block's 311542 um2 take no
metal fill; the rest lies in the corners and in the notch between the
spirals, at least 20 um from the tank line and from every other RF wire of
the strip. Activ and GatPoly fill is not blocked in the strip. The kit's
fill keeps Activ fill 1.0 um from TRANS and 0.42 um from Activ, and GatPoly
fill 1.1 um from TRANS, Activ, pSD, GatPoly and Cont, so neither fits inside
the guard rings and both keep at least 0.42 um from the transistors and
resistors. They may sit under the capacitors and wires, and by the
coefficients of the kit's Magic rules a floating poly square under Metal2
adds about 9 percent to the area capacitance above it. The block does not
draw the nofill purposes itself, because the project's Magic extraction
reads them as obstruction types. A trial with the kit's NoFillerStack cell,
Activ and GatPoly nofill alone, over the core added 14.5 fF to the base net,
which silicon does not have, and a trial with the metal obstruction types
painted in Magic left the substrate on a net apart from GND, so that the
extraction stopped. The rules M1Fil.h to M5Fil.h ask 25 percent of metal and
fill in every 800 um by 800 um window, so the fill around the block must
make up for the area that it blocks.

12 Sizes written by SASHA
=========================

``sasha/bin/sasha size spec/lna.spec`` now writes ``design/lna/sizes.tcl``,
the schematic, the symbol, ``board.spice`` and ``predicted.txt``, and the
hand sizes of the sections above are replaced. ``doc/sasha.rst``, section
6, gives the steps. The spec keeps the first cut's fixed parts, its bias
point and its Ld. The table compares the parts that SASHA solves with
those of the first cut.

=====================  =================  ==================
Part                   First cut          SASHA
=====================  =================  ==================
Le, inner diameter     170 um, 1.50 nH    150.85 um, 1.31 nH
Lb                     8.55 nH            8.37 nH
Cd                     3 um, 14 fF        2.4 um, 9.0 fF
Cout                   17 um, 0.44 pF     15.84 um, 0.38 pF
RB                     9.62 um            9.77 um, 5.10 kohm
Rcomp                  76.92 um           80.09 um, 40.8 kohm
PMOS ratio             10                 10
=====================  =================  ==================

The table gives SASHA's predicted figures from ``design/lna/predicted.txt``
beside those of ``signoff run signoff/lna.toml`` on the extracted netlist of
the same sizes, from ``make all`` in this work, at the typical corner.

==================  ==============  ============
Figure              SASHA           Sign-off
==================  ==============  ============
Zin (ohm)           37.7 + j0.1     38.9 - j0.4
S11 worst (dB)      -15.52          -16.46
S21 (dB)            18.56           18.25
NF (dB)             1.22            1.39
ic_q1 (mA)          1.390           1.387
Supply (mA)         1.623           1.620
VCE of Q1 (V)       0.368           0.360
==================  ==============  ============

The worst corners of the same run are below. Each pair gives SASHA's
figure first and sign-off's second, Zin in ohm and the rest in dB.

=========  ==============  ==============  ===============  ==============
Corner     Zin SASHA       Zin sign-off    S11              S21
=========  ==============  ==============  ===============  ==============
slow_hot   36.3 + j14.0    37.1 + j13.7    -11.01 / -11.30  17.15 / 16.85
fast_cold  38.7 - j17.5    40.6 - j18.0    -11.02 / -11.29  19.50 / 19.15
=========  ==============  ==============  ===============  ==============
