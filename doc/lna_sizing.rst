=================================
LNA sizing, first cut
=================================

1 Scope
=======

This note gives the hand calculation behind ``design/lna/sizes.tcl`` and the
figures that the sign-off benches returned for it. The topology is the one of
the plan, section 3. Device data come from ngspice operating points on the
kit's npn13G2 model. The spirals follow the project's stated model in
``models/inductors.lib``. SASHA does not size the block yet, so every value
below was set by hand and then adjusted on simulations, as section 6 states.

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
only with its own noise current.

3 Input device at the bias point
================================

The table gives the small-signal data of Q1 at 1.406 mA and a VCE of
0.38 V, typical corner. gm and the capacitances come from an ngspice
operating point of one instance times eight. rb and re are the model card's
rbx + rbi and re for two emitters, divided by eight.

==================  ===========  ======================================
Quantity            Value        Source
==================  ===========  ======================================
gm                  51.3 mS      8 x 6.42 mS
Cpi                 70.2 fF      8 x (cbe + cbep)
Cmu                 7.2 fF       8 x cbc
Cex                 106.7 fF     cap_cmim of 8.38 um square
Ct                  184.1 fF     Cpi + Cmu + Cex
wT                  2.79e11 1/s  gm / Ct, fT of the stage 44.4 GHz
rb                  7.0 ohm      (6.93 + 22.0) x 2^0.95 / 8
re                  1.8 ohm      7.13 x 2 / 8
==================  ===========  ======================================

4 Input ladder from the board side
==================================

The ladder is solved from the base outward, one element at a time, at
2.44 GHz. The emitter inductance is the spiral Le, 1.02 nH in the stated
model, plus the four GNDE bond wires in parallel, 0.25 nH, so Le total is
1.27 nH. The impedance at the base is
rb + re + wT Le + j (w Le - 1 / (w Ct)).

==========================  ==================  ============================
Step                        Element             Impedance (ohm)
==========================  ==================  ============================
base of Q1                  wT Le, Ct, Le       363.5 - j334.8
after Cin                   1.00 pF in series   363.5 - j399.7
after the pad               100 fF to ground    124.8 - j291.0
after the bond wire         1 nH and 1 ohm      125.8 - j275.7
after the pin               100 fF to ground    61.1 - j202.0
==========================  ==================  ============================

A series inductance of 13.2 nH would cancel the remaining reactance. The
board part Lb carries 90 fF of parallel capacitance for its self-resonance
at 6 GHz, so a part of 9.32 nH already looks like 11.2 nH with 3.6 ohm of
loss at 2.44 GHz, and the hand ladder ends at 64.6 - j30.9 ohm on the board
side. The pad and pin capacitances step the real part down from 364 ohm to
61 ohm, which is why the spiral is near 1 nH and not the 0.2 nH that
wT Le = 50 ohm would ask for without them (design review fault 1.9).

The sp bench on the schematic at typical
(``signoff sim signoff/lna.toml sp --schematic --corner typical``) gave
45.9 - j0.2 ohm with the same values. The hand
ladder leaves out the loss and shunt capacitance of Le, the GNDE pad and pin
and the extrinsic base network of the HBT, and so reads the real part
1.4 times high. SASHA's ladder solver of the next issue carries these terms.

5 Output network
================

S21 at slow_hot binds, and it follows the parallel loss resistance of the
tank. The table gives the stated spiral model for candidate Ld geometries at
2.44 GHz, with one end grounded. w and s are in um, L in nH, Rp in ohm.

==========  ==========  =====  ======  ======  ===========
w, s        d           turns  L       Q       Rp 27 / 85 C
==========  ==========  =====  ======  ======  ===========
8, 2.1      150         2      1.38    5.6     122 / 106
8, 2.1      200         3      4.03    7.4     468 / 411
12, 2.1     200         4      6.51    8.7     879 / 799
15, 2.1     240         4      7.79    8.1     988 / 919
12, 2.1     240         5      12.05   6.2     1173 / 1109
==========  ==========  =====  ======  ======  ===========

The draft geometry of 1.4 nH could not reach the 420 ohm that the plan names
for S21 at slow_hot. The design takes 15 um, 240 um and four turns, which
keeps about 920 ohm at 85 C. Larger spirals add little Rp because their own
shunt capacitance brings the self-resonance down towards the band.

The tank resonates with the shunt capacitance of Ld, the collector
capacitance of Q2 and Cout in series with the load. 1/(w^2 L) is 0.55 pF at
7.79 nH. Cout of 0.56 pF couples 50 ohm to the tank, and Cd of 85 fF is left
as a trim capacitor. Rout of 2 kohm from RFOUT to GND gives the output a DC
path and keeps mu above 1 at the low end of the band, where S22 would
otherwise approach 1. It costs about 0.1 dB of S21.

6 Adjustment on simulations
===========================

The values in sections 3 to 5 are the final ones. They came from a search
that started at the hand-built point of the plan, section 3.7, with Cex of
300 fF, a spiral Le of 0.8 nH and Lb of 7.8 nH, and varied Cex, the inner
diameter of Le, Lb, Cd and Cout. Each step ran the sp bench network on a
scratch copy of the schematic at the five corners and kept the point with
the largest S21 at its worst corner while the worst S11 in the band stayed
below -14 dB. The search script was a scratch tool and is not part of the
repository. The search lowered Cex to 106 fF, raised Le to 1.0 nH and Lb to
9.3 nH, and drove Cd towards zero. Cd stays at 85 fF as a trim.

7 Decoupling and damping
========================

Cdec of 2.4 pF with Rdec of about 150 ohm decouples VCC. Without Rdec the
capacitor would resonate with the 2 nH of the VCC and GND bond wires at
2.3 GHz. A run with Rdec lowered to 30 ohm, near the characteristic
impedance of that loop, dropped mu to 0.97 at fast_cold, so the larger
resistor stays. Ccas of 0.6 pF with Rcasd holds the base of Q2, and Rcas
of about 2.2 kohm feeds it from VCC.
