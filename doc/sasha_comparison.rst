===========================================
SASHA predictions against the simulated LNA
===========================================

1 Scope
=======

SASHA prints every figure that it predicts for the LNA beside the figure
that ngspice gives on the sized design at the typical corner, as the plan
asks in section 4.7. It holds the terms of its equations as well as their
totals, so that a wrong term shows on its own row whatever its weight in
the total. This document gives the command, the rows and their classes,
the table of the present design on both netlists, its small mismatches and
the causes of its listed misses.

2 Command
=========

``tclsh sasha/bin/sasha compare SPEC`` reads ``design/lna/predicted.txt``,
runs the characterisation and six benches on one netlist of the block at
the typical corner of SPEC and prints one table. Each run has a folder of
its own under ``build/sasha/NAME/compare/KIND``, where NAME is the spec
file name without its extension and KIND the netlist, with its deck
``deck.sp``, the kit's ``.spiceinit`` with the ``init`` lines of
``signoff/lna.toml`` (``set no_auto_gnd``, since the block has a pin named
GND) and the output ``ngspice.out``. ngspice runs on one thread with
``PDK=ihp-sg13g2``.

==================  ===============================================================
Option              Effect
==================  ===============================================================
``--netlist KIND``  schematic, the default, or extracted, the netlists that the
                    ``[[cell]]`` lna of the configuration names
``--design DIR``    the folder of ``predicted.txt``, ``design/lna`` by default
``--build DIR``     the root of the run folders, ``build/sasha`` by default
``--known FILE``    the known gross mismatches, ``sasha/known_mismatches.tcl``
``--config FILE``   the sign-off configuration, ``signoff/lna.toml``
==================  ===============================================================

The runs are the following. Each bench deck gets the corner's kit
libraries, its temperature, ``.param vdd``, the model files of the
configuration and the netlist after its title line, as signoff supplies
them.

=============  ==============================  ===============================================
Run            Deck                            Simulated figures
=============  ==============================  ===============================================
characterise   op and ac decks of              ft_ac, the unity current gain frequency of Q1
               ``sasha/characterise.tcl``
dc             ``benches/dc.sp``               supply current, ic_q1, vbe_q1, vce_q1
zin_base       ``benches/zin_base.sp``         wT, the slope of Re Z at the base per henry in GNDE
sp             ``benches/sp.sp``               S21, NF, S11, S22, Zin, mu at 2.44 GHz
noise          ``benches/noise.sp``            each noise term and F
ip3            ``benches/ip3.sp``              iip3_dbm of ``benches/ip3_post.tcl``
p1db           ``benches/p1db.sp``             p1db_dbm of ``benches/p1db_post.tcl``
=============  ==============================  ===============================================

The post scripts of ip3 and p1db run in tclsh with ``SIGNOFF_DIR`` set to
the run folder, as signoff runs them. Their output goes to ``post.out``
and their error to ``post.err`` in the folder. A post script that exits
with a status other than 0, or an output line that is no NAME = VALUE with
a plain number, fails the run and makes its row an error. The two runs take
about 106 s on the schematic and 197 s on the extracted netlist, against
a few seconds for the other benches together, on this machine shared with other work.

The last line is ``COMPARE PASS`` or ``COMPARE FAIL``. The exit status is
0 when the table passes, 1 when a row is a gross mismatch that the known
misses do not list, a figure is missing on either side, a run fails, or the
list of known misses names a row that is not gross, that moved more than
1.19 times from its listed measure or that the table lacks, and 2 for a
wrong command line.

3 Rows and classes
==================

3.1 Classes
-----------

Each row compares in the class of its figure. A gross mismatch fails the
comparison. A small mismatch is printed and listed in section 6.

===========  =================================================  ==========  ===============  ============
Class        Measure                                            Agrees      Small mismatch   Gross
===========  =================================================  ==========  ===============  ============
ratio        the larger figure over the smaller                 below 1.19  1.19 to 1.68     1.68 or more
power        gains, S12, IIP3 and P1dB, as a ratio of powers    below 1.19  1.19 to 1.68     1.68 or more
F-1          noise figures and factors, as a ratio of F - 1     below 1.19  1.19 to 1.68     1.68 or more
/50ohm       the difference over 50 ohm                         below 0.1   0.1 to 0.5       0.5 or more
refl         the magnitude of the difference of two complex     below 0.05  0.05 to 0.3      0.3 or more
             reflection coefficients
\|refl|      the difference of two magnitudes 10^(dB/20)        below 0.05  0.05 to 0.3      0.3 or more
===========  =================================================  ==========  ===============  ============

A factor of 2 in any figure of the ratio classes, and a factor of 2 in a
voltage or a power gain, is gross. Reflections compare by their
difference, since a ratio of two deep reflections is large on a good
match.

3.2 Rows
--------

The table below names each row with its predicted figure, the name in
``predicted.txt`` after ``typical.``, the source of the prediction that
the table prints, and its simulated figure.

==========================  ======================  =========  =====================================================
Row                         Predicted               Source     Simulated
==========================  ======================  =========  =====================================================
fT of Q1                    device_ft               record     ft_ac of the characterisation's ac run
wT of the input stage       wt                      equation   change of Re Z at the base of Q1 when the zin_base
                                                               bench adds 50 pH in series with GNDE, over 50 pH
Re Zin, Im Zin              zin_re, zin_im          equation   Zin at the board side of Lb at 2.44 GHz, sp bench
Re Zin, Im Zin,             stage_zin_re,           stage run  the same
stage run                   stage_zin_im
noise, TERM                 noise_TERM              equation   the share of the term in the noise run, section 4
F, .noise                   noise_factor            equation   F of the noise run, the load's noise left out
NF                          nf_db                   equation   sp bench, referred to 290 K
S21                         s21_db                  equation   sp bench at 2.44 GHz
S21, stage run              stage_s21_db            stage run  the same
S11                         s11_re, s11_im          equation   S11 of the sp band sweep at 2.44 GHz
\|S11|, worst in the band   s11_max_db              equation   sp bench, worst from 2.4 to 2.4835 GHz
S12                         s12_db                  equation   S12 of the sp band sweep at 2.44 GHz, in dB
S22                         s22_re, s22_im          equation   S22 of the sp band sweep at 2.44 GHz
mu at the frequency         mu                      equation   Edwards-Sinsky mu of the sp bench at 2.44 GHz
supply current              supply_run              bias run   dc bench
Ic of Q1, bias run          ic_q1_run               bias run   dc bench, the GNDE return
Ic of Q1, bias equation     ic_q1_equation          equation   dc bench, the GNDE return
VBE of Q1                   device_vbe              record     dc bench
VCE of Q1                   vce_q1                  equation   dc bench
IIP3                        iip3_dbm                equation   ip3 bench, the lesser intercept of the two third-order
                                                               products
P1dB, from IIP3             p1db_dbm, iip3_dbm      equation   p1db bench
                            less 9.64 dB
==========================  ======================  =========  =====================================================

A noise term that only one side names is an error, and so is any other
figure that one side lacks. The predicted P1dB is no figure of its own.
It holds the relation of a stage that compresses through the third-order
term of its intercept, ``doc/sasha.rst`` section 7.2, so its row shows
how far the block departs from that relation.

4 Noise terms
=============

``benches/noise.sp`` drives the board side of Lb from 50 ohm and loads RFOUT
with 50 ohm. ``noise ... lin 1 2.44G 2.44G 1`` makes ngspice-45 give the
output noise of each device as ``onoise_DEVICE`` and of each of its noise
generators as ``onoise_DEVICE_GENERATOR``, in V/sqrt(Hz). DEVICE is the
type letter, the instance path and the device, such as
``q.xlna.xq1_1.qnpn13g2`` or ``n.xlna.xrb.nr1``. The VBIC generators are
rb, rbi, rbp, re, rc, rci, rs, ib, ibep, ic, iccp and the 1/f ones. The
reading holds each device's power to the sum of its generators' and the
sum of all devices to ``onoise_spectrum`` within 1e-4, so that no
contribution goes unread.

Each device of the block is placed by its model and its nets in the
netlist, which works on the extracted netlist with its renumbered
instances as on the schematic. A term is the device's power over that of
the 50 ohm source taken to 290 K.

===================  ============================================================
Term                 Devices
===================  ============================================================
lb_loss              the series resistance of the board part Lb
wire_loss            the RFIN bond wire
cin_loss             the series resistance of the Cin MIM
bias_resistor        the rppd from refc to the base, RB
base_resistance      the rb and rbi generators of Q1
emitter_resistance   the re generator of Q1
base_shot            the ib generator of Q1
collector_shot       the ic generator of Q1
le_spiral_loss       the metal and skin resistors of the Le spiral
gnde_wire_loss       the GNDE bond wires
tank                 every resistor of the Ld spiral, substrate included
output_resistor      the rppd from RFOUT to GND, Rout
===================  ============================================================

The equations leave out the other noise of the block, and the table
prints it below itself by group as a share of the source's noise. Q1's
other generators and substrate, the Le substrate, Q2, the bias reference,
Rcomp, Rcas, Rcasd, Rdec, the other MIM losses, the mirror, the on-chip
wiring of the extraction and the other leads make 0.065 on the schematic
and 0.072 on the extracted netlist, of which Rcasd is 0.034 and 0.036. A
device that fits none of these stops the reading.

5 Results at the typical corner
===============================

The table gives the comparison of the design and predictions of commit
5addff2, run with ``sasha compare spec/lna.spec --netlist schematic`` and
``--netlist extracted`` on the netlists of ``make netlist`` and
``make extract``. The extracted run of the rows above IIP3 is that of
commit a8bdf21, whose sizes and predictions equal those of 5addff2 but for
the P1dB lines, and its IIP3 and P1dB rows come from the run of commit
c041af6 on the same sizes. M is the measure of the class. Both runs ended
with ``COMPARE PASS``.

=========================  ============  ============  =====  ============  =====  ==========
Row                        Predicted     Schematic     M      Extracted     M      Verdicts
=========================  ============  ============  =====  ============  =====  ==========
fT of Q1                   90.10 GHz     95.94 GHz     1.065  95.94 GHz     1.065  agree
wT of the input stage      225.1 Grad/s  120.1 Grad/s  1.875  82.05 Grad/s  2.744  listed
Re Zin                     44.45 ohm     52.56 ohm     1.182  43.47 ohm     1.023  agree
Im Zin                     0.56 ohm      -12.51 ohm    0.261  0.91 ohm      0.007  small, agree
Re Zin, equations          50.65 ohm     52.56 ohm     1.038  43.47 ohm     1.165  agree
Im Zin, equations          1.08 ohm      -12.51 ohm    0.272  0.91 ohm      0.003  small, agree
noise, Lb loss             0.08345       0.08345       1.000  0.08345       1.000  agree
noise, RFIN bond wire      0.01187       0.01187       1.000  0.01187       1.000  agree
noise, Cin loss            0.000293      0.000302      1.031  0.000291      1.005  agree
noise, RB                  0.09834       0.09776       1.006  0.09969       1.014  agree
noise, rb of Q1            0.01676       0.01657       1.011  0.01939       1.157  agree
noise, re of Q1            0.005218      0.004884      1.068  0.005999      1.150  agree
noise, base shot noise     0.01894       0.01916       1.011  0.01885       1.005  agree
noise, collector shot      0.07575       0.03709       2.042  0.05146       1.472  listed, small
noise, Le spiral loss      0.009117      0.01218       1.336  0.01042       1.143  small, agree
noise, GNDE bond wires     0.000866      0.001173      1.354  0.001005      1.161  small, agree
noise, tank Ld             0.01266       0.01072       1.181  0.01188       1.066  agree
noise, Rout                0.000746      0.000999      1.338  0.000318      2.348  small, listed
F, .noise                  1.334         1.370         1.109  1.397         1.188  agree
NF                         1.252 dB      1.368 dB      1.109  1.451 dB      1.188  agree
S21                        18.23 dB      17.58 dB      1.162  18.14 dB      1.022  agree
S21, equations             18.86 dB      17.58 dB      1.344  18.14 dB      1.182  small, agree
S11, worst in the band     -19.69 dB     -14.69 dB     3.166  -18.81 dB     1.223  listed, small
S22                        -16.87 dB     -6.447 dB     11.03  -9.444 dB     5.534  listed
mu at the frequency        6.978         1.914         3.645  2.305         3.027  listed
supply current             1.619 mA      1.619 mA      1.000  1.610 mA      1.006  agree
Ic of Q1, bias run         1.385 mA      1.385 mA      1.000  1.377 mA      1.006  agree
Ic of Q1, bias equation    1.418 mA      1.385 mA      1.023  1.377 mA      1.030  agree
VBE of Q1                  786.8 mV      786.4 mV      1.000  786.2 mV      1.001  agree
VCE of Q1                  367.4 mV      360.2 mV      1.020  358.7 mV      1.024  agree
IIP3                       -11.40 dBm    -11.14 dBm    1.063  -11.89 dBm    1.119  agree
P1dB, from IIP3            -21.03 dBm    -18.55 dBm    1.772  -19.28 dBm    1.499  listed, small
=========================  ============  ============  =====  ============  =====  ==========

F of the noise run and the NF of the sp bench agree within 2e-6 on both
netlists, which holds the noise reading against ngspice's own two-port
noise figure. The schematic has no layout wiring, where the predictions
carry the allowances of the spec, so its Zin and S11 lie further from them
than the extracted netlist's. Both IIP3 figures refer to the available
power per tone of the 50 ohm source. The p1db bench put P1dB 7.4 dB below
the simulated IIP3 on both netlists, not the 9.64 dB of the prediction.

6 Small mismatches
==================

The table lists the small mismatches of the runs of section 5, with the
commit of the design and predictions that made them.

==========================  =========  =====  ========  ===========================================================
Row                         Netlist    M      Commit    Cause
==========================  =========  =====  ========  ===========================================================
zin_im, zin_equation_im     schematic  0.261  5addff2   the schematic lacks the wiring capacitance that the spec's
                                       0.272            layout allowances put into the predictions
s21_equation                schematic  1.344  5addff2   the equations' gain with the tuned tank, against a
                                                        schematic without the wiring of the tank
noise_le_spiral_loss,       schematic  1.336  5addff2   both sit in the emitter branch, whose noise reaches the
noise_gnde_wire_loss                   1.354            output 1.3 times as strongly as the equations have it on
                                                        the schematic, and within 1.17 on the extracted netlist
noise_output_resistor       schematic  1.338  5addff2   the output network of the equations, as for the listed
                                                        miss of Rout in section 7
noise_collector_shot        extracted  1.472  a8bdf21   the fitted Ct of section 7
s11                         extracted  1.223  a8bdf21   both figures lie far inside the -10 dB limit, where a small
                                                        shift of the match moves the reflected power by a large
                                                        ratio
p1db                        extracted  1.499  c041af6   the 9.64 dB relation of a stage that compresses through its
                                                        third-order term alone, as for the listed miss of section 7
==========================  =========  =====  ========  ===========================================================

7 Listed misses
===============

``sasha/known_mismatches.tcl`` lists each gross mismatch of the present
design by row with its cause and, for each netlist, the measure at which
it was listed, as ``miss ROW {NETLIST MEASURE ?NETLIST MEASURE?} CAUSE``.
The table prints such a row every run as a listed miss and the comparison
does not fail on it while its measure lies within 1.19 times the listed
one either way. It fails on a listed row that moved further, or that
agrees or is only small on that netlist, so that a new factor on a listed
row shows and an entry goes once its cause is mended. The measures below
are those of section 5, taken in the classes of that run, where S11 and
S22 compared as ratios of powers.

==========================  ====================  =====  =====
Row                         Netlists              M sch  M ext
==========================  ====================  =====  =====
wt                          schematic, extracted  1.875  2.744
noise_collector_shot        schematic             2.042
noise_output_resistor       extracted                    2.348
s11                         schematic             3.166
s22                         schematic, extracted  11.03  5.534
mu                          schematic, extracted  3.645  3.027
p1db                        schematic             1.772
==========================  ====================  =====  =====

The causes are these.

- wt. gm/Ct of the record leaves out the Miller multiplication of Cmu,
  since the emitter of Q2 is no AC ground, and on the extracted netlist the
  base wiring of the layout as well. The real part at the base therefore
  rises by far less per henry of emitter inductance than gm/Ct, and the
  sizing takes the match from the stage run (doc/sasha.rst, section 6.4).
- noise_collector_shot. The noise equation takes the device fitted to the
  stage run, whose Ct holds the Miller part of Cmu, and the collector term
  grows with Ct squared. With the record's Ct the term would be about half
  as large.
- noise_output_resistor. The equations refer the noise of Rout to the tank
  through Cout with the tank tuned and the load alone at RFOUT, where the
  block has the RFOUT lead with its pad and pin. The term is under 0.1
  percent of F - 1.
- s11. SASHA sizes Le and Lb with the wiring capacitance of the extracted
  layout, which the spec states as layout allowances and the schematic
  lacks, so the schematic's match sits off the centre that the sizing
  chose. Both figures lie far inside the -10 dB limit.
- s22. ``predicted_sparameters`` takes the tank as tuned at the design
  frequency and leaves out the RFOUT lead with its pad and pin and the GND
  wire, which the output network of the sizing holds.
- mu. The equations carry no reverse path, S12 = 0, so the predicted mu is
  1/abs(S22) and follows the predicted S22.
- p1db. P1dB is predicted 9.64 dB below the predicted IIP3, as for a stage
  that compresses through its third-order term alone, while the p1db bench
  put it 7.4 dB below the simulated IIP3.

8 The fault sasha_ft_factor_two
===============================

``tests/faults/sasha_ft_factor_two.patch`` drops the factor of 2 from
fT = gm/(2 pi (Cpi + Cmu)) in the record of ``sasha/characterise.tcl``.
The ``[[fault]]`` entry of ``signoff/lna.toml`` plants it in a copy, runs
``sasha size`` again and runs the comparison on the extracted netlist,
which must print ``gross mismatch``. In a copy patched by hand, ``sasha
size`` changed only the five ``device_ft`` lines of ``predicted.txt``. In
``signoff run signoff/lna.toml --only faults`` the clean copy ended with
``COMPARE PASS`` and the planted one with the fT row at 180.2 GHz against
95.94 GHz, a ratio of 1.878, and ``COMPARE FAIL ... 1 gross mismatch not
listed``, so the fault was caught. Every other row kept its verdict, as the
design review's fault 1.2 foresaw: fT enters no other figure.

9 Tests
=======

``tests/sasha_compare.test`` holds each class just below and just past
each limit in both orders, with the reciprocal ratios, reflections moved
in four directions and two reflections of equal magnitude in opposite
phase. It holds unequal sides in both orders, a figure or one part of a
reflection missing on either side, a failed run, garbled predictions,
known misses and noise outputs, and a listed row inside its band, just
past 1.19 times above and below it, a listed row that became small or
agrees, and listed names that are only the prefix of a row. The judgement
tests take predictions made up in the test file, since the committed
``predicted.txt`` carries no stage, S11, S12 and S22 names yet. The suite
holds fT doubled and halved from the stored record of
``tests/cases/characterise``, the fault patch on that record, the noise
terms of a resistive stand-in worked by hand with 4kTR, the placing of the
devices of an extracted netlist, wT of the stored zin_base output of
``tests/cases/compare`` against a hand calculation with its refusals, and
the whole command on the schematic, with a garbled dc output, a missing
figure and a netlist that ngspice cannot run. The run of the whole command
that must pass carries the constraint knownMiss until ``predicted.txt``
carries the new names. It holds the 9.64 dB between the predicted IIP3 and
P1dB by hand at every corner, the IIP3 and P1dB rows just past each limit
with the simulated figure above and below the predicted one, and garbled,
missing and failed outputs of the ip3 and p1db post scripts, read from the
stored outputs of ``tests/cases/compare``. Apart from the first run of the
whole command, which runs both benches, the command's tests put the stored
outputs in place of the ip3 and p1db runs. ``tests/sasha_datasheet.test``
holds the CACE datasheet of ``sasha datasheet``, whose run README section 6
describes.
