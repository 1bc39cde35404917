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
the table of the present design on both netlists, its small mismatches,
the causes of its listed misses, and the frozen case that holds SASHA on
figures that never follow the design.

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
``--frozen DIR``    the frozen case of section 9 in DIR, with no run, in place of
                    SPEC and the other options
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
P1dB                        p1db_dbm                equation   p1db bench
==========================  ======================  =========  =====================================================

A noise term that only one side names is an error, and so is any other
figure that one side lacks. The predicted P1dB solves the 1 dB point of
the complex single-tone coefficient of ``doc/sasha.rst`` section 6.1.1.
With the exponential law alone the network of the LNA does not compress
by 1 dB, as ``tests/sasha_linearity.test`` shows, so the p1db row holds a
figure whose compression comes from what the equations leave out.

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
cascode              every generator of Q2
cascode_resistor     the rppd from VCC to the base of Q2, Rcas
cascode_damping      the rppd from Ccas to GND, Rcasd
tank                 every resistor of the Ld spiral, substrate included
output_resistor      the rppd from RFOUT to GND, Rout
===================  ============================================================

The equations leave out the other noise of the block, and the table
prints it below itself by group as a share of the source's noise. Q1's
other generators and substrate, the Le substrate, the bias reference,
Rcomp, Rdec, the other MIM losses, the mirror, the on-chip wiring of the
extraction and the other leads make 0.016 on the schematic and 0.019 on
the extracted netlist in the runs of section 5. A device that fits none of
these stops the reading.

5 Results at the typical corner
===============================

The table gives the comparison of the design and predictions of commit
189e064, run with ``sasha compare spec/lna.spec --netlist schematic`` and
``--netlist extracted`` on the netlists of ``make netlist`` and
``make extract``. M is the measure of the class. Both runs ended with
``COMPARE PASS``, the schematic with the two listed misses of section 7.

=============================  ==============  ==============  =====  ==============  =====  ==============
Row                            Predicted       Schematic       M      Extracted       M      Verdicts
=============================  ==============  ==============  =====  ==============  =====  ==============
fT of Q1                       90.10 GHz       95.94 GHz       1.065  95.94 GHz       1.065  agree
wT of the input stage          94.12 Grad/s    124.5 Grad/s    1.323  91.33 Grad/s    1.031  small, agree
Re Zin                         44.27 ohm       52.69 ohm       1.190  43.59 ohm       1.016  small, agree
Im Zin                         0.77 ohm        -10.41 ohm      0.223  3.03 ohm        0.045  small, agree
Re Zin, stage run              44.57 ohm       52.69 ohm       1.182  43.59 ohm       1.023  agree
Im Zin, stage run              2.67 ohm        -10.41 ohm      0.262  3.03 ohm        0.007  small, agree
noise, Lb loss                 0.08459         0.08459         1.000  0.08459         1.000  agree
noise, RFIN bond wire          0.01177         0.01177         1.000  0.01177         1.000  agree
noise, Cin loss                0.000285        0.000295        1.032  0.000284        1.005  agree
noise, RB                      0.1013          0.1008          1.005  0.1028          1.015  agree
noise, rb of Q1                0.01757         0.01626         1.080  0.01949         1.110  agree
noise, re of Q1                0.005971        0.004818        1.239  0.006063        1.015  small, agree
noise, base shot noise         0.01966         0.01967         1.000  0.01935         1.016  agree
noise, collector shot          0.05231         0.03749         1.395  0.05283         1.010  small, agree
noise, Le spiral loss          0.01005         0.01186         1.180  0.01010         1.006  agree
noise, GNDE bond wires         0.000967        0.001140        1.178  0.000973        1.006  agree
noise, Q2                      0.01063         0.01177         1.107  0.01361         1.281  agree, small
noise, Rcas                    0.008248        0.007387        1.117  0.008701        1.055  agree
noise, Rcasd                   0.04313         0.04012         1.075  0.04257         1.013  agree
noise, tank Ld                 0.01156         0.01072         1.078  0.01196         1.034  agree
noise, Rout                    0.000361        0.000990        2.745  0.000311        1.158  listed, agree
F, .noise                      1.378           1.376           1.006  1.404           1.068  agree
NF                             1.394 dB        1.386 dB        1.006  1.475 dB        1.068  agree
S21                            18.28 dB        17.58 dB        1.175  18.11 dB        1.039  agree
S21, stage run                 18.21 dB        17.58 dB        1.156  18.11 dB        1.023  agree
S11                            -0.061+0.009j   0.036-0.098j    0.144  -0.067+0.035j   0.027  small, agree
\|S11|, worst in the band      -19.35 dB       -15.62 dB       0.058  -17.59 dB       0.024  small, agree
S12                            -39.50 dB       -43.23 dB       2.362  -38.85 dB       1.160  listed, agree
S22                            -0.318-0.136j   -0.311-0.359j   0.224  -0.314-0.119j   0.018  small, agree
mu at the frequency            2.293           1.915           1.197  2.307           1.006  small, agree
supply current                 1.618 mA        1.618 mA        1.000  1.609 mA        1.006  agree
Ic of Q1, bias run             1.385 mA        1.385 mA        1.000  1.377 mA        1.006  agree
Ic of Q1, bias equation        1.417 mA        1.385 mA        1.023  1.377 mA        1.030  agree
VBE of Q1                      786.8 mV        786.4 mV        1.000  786.2 mV        1.001  agree
VCE of Q1                      361.3 mV        360.2 mV        1.003  358.7 mV        1.007  agree
IIP3                           -11.23 dBm      -11.19 dBm      1.010  -11.92 dBm      1.172  agree
P1dB                           -20.17 dBm      -18.56 dBm      1.450  -19.27 dBm      1.229  small, small
=============================  ==============  ==============  =====  ==============  =====  ==============

F of the noise run and the NF of the sp bench agree within 2e-6 on both
netlists, which holds the noise reading against ngspice's own two-port
noise figure. The predictions carry the layout allowances of the spec and
the schematic has no wiring, so the schematic's input and output lie
further from them than the extracted netlist's. With every allowance set
to zero in a scratch run of the equations, Zin was 52.76 - j12.71 ohm, S12
-42.78 dB, S22 -0.315 - j0.358, the Rout term 0.00095, the collector shot
term 0.0371, wT 129.9 Grad/s and mu 1.898, each within the agreement class
of the schematic's figure. Both IIP3 figures refer to the available power
per tone of the 50 ohm source.

6 Small mismatches
==================

The table lists the small mismatches of the runs of section 5.

==========================  =========  =====  ===========================================================
Row                         Netlist    M      Cause
==========================  =========  =====  ===========================================================
wt, zin_re, zin_im,         schematic  1.323  the schematic lacks the wiring capacitance that the spec's
zin_stage_im, s11,                     to     layout allowances put into the predictions, section 5
s11_band, s22, mu,                     1.395
noise_collector_shot,
noise_emitter_resistance
noise_cascode               extracted  1.281  the term holds rb, re and the two shot noises of Q2, where
                                              the VBIC device adds its intrinsic base, collector and
                                              substrate generators
p1db                        both       1.450  the exponential law alone does not compress the LNA's
                                       1.229  network, so the predicted third-order point and the
                                              bench's compression rest on different mechanisms,
                                              ``doc/sasha.rst`` section 9
==========================  =========  =====  ===========================================================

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
are those of section 5.

==========================  ==========  =====  =====
Row                         Netlists    M sch  M ext
==========================  ==========  =====  =====
noise_output_resistor       schematic   2.745
s12                         schematic   2.362
==========================  ==========  =====  =====

Both causes lie outside SASHA. The equations carry the layout allowances
of the spec, 42.9 fF on the tank, 10.4 fF on RFOUT and 11.1 fF from the
emitter to the collector of Q1 among them, and the schematic has no
wiring. With every allowance set to zero the equations give 0.00095 for
the Rout term and -42.78 dB for S12, against the schematic's 0.00099 and
-43.23 dB. Both rows agree on the extracted netlist.

The seven misses listed before this work, wt, noise_collector_shot,
noise_output_resistor on the extracted netlist, s11, s22, mu and p1db,
came from the device fitted to the stage run, from gm/Ct without the
Miller part of Cmu, from the missing reverse path and output lead, and from
a P1dB taken 9.64 dB below IIP3. Their causes lay in SASHA and were
mended, and each entry left the list.

8 The fault sasha_ft_factor_two
===============================

``tests/faults/sasha_ft_factor_two.patch`` drops the factor of 2 from
fT = gm/(2 pi (Cpi + Cmu)) in the record of ``sasha/characterise.tcl``.
The ``[[fault]]`` entry of ``signoff/lna.toml`` plants it in a copy, runs
``sasha size`` again and runs the comparison on the extracted netlist,
which must print ``gross mismatch``. In the sign-off run of ``.ci/run`` on
commit 189e064 the clean copy ended with ``COMPARE PASS`` and the planted
one with the fT row at 180.2 GHz against 95.94 GHz, a ratio of 1.878, and
``COMPARE FAIL ... 1 gross mismatch not listed``, so the fault was caught.
Every other row kept its verdict, since fT enters no other figure. The
frozen case of section 9 holds the same patch without a run.

9 Frozen case
=============

``tests/cases/compare_frozen`` holds a spec, sizes, the stored op and ac
runs of Q1 with Q2 at the typical corner, the figures of the bias and
stage runs and the simulated figures of the extracted netlist, written
once by its ``freeze.tcl`` from the sizes of commit 9de0888 and never
renewed with the design. ``sasha compare --frozen tests/cases/compare_frozen``
reads the records from the stored runs, predicts afresh with the
equations of the program as it stands, and judges against the stored
figures with the case's own known misses, of which there are none.
Section 9 of ``tests/sasha_compare.test`` applies each patch below to a
copy of the program and holds the comparison of the frozen case.

===========================  ================================  ==========================================
Patch of ``tests/faults``    Planted change                    Frozen comparison
===========================  ================================  ==========================================
none                         none                              COMPARE PASS, 35 rows agree, 2 small
sasha_wt_doubled             wT of the equations doubled, the  COMPARE FAIL, wt gross at 2.06, fT agrees
                             fT row untouched
sasha_cmu_doubled            Cmu of the record doubled         COMPARE FAIL, S12 gross at 2.02 and the
                                                               noise of Q2, Rcas and Rcasd gross
sasha_ft_factor_two          fT of the record doubled          COMPARE FAIL, fT gross at 1.878
===========================  ================================  ==========================================

10 Tests
========

``tests/sasha_compare.test`` holds each class just below and just past
each limit in both orders, with the reciprocal ratios, reflections moved
in four directions and two reflections of equal magnitude in opposite
phase. It holds unequal sides in both orders, a figure or one part of a
reflection missing on either side, a failed run, garbled predictions,
known misses and noise outputs, and a listed row inside its band, just
past 1.19 times above and below it, a listed row that became small or
agrees, and listed names that are only the prefix of a row. The judgement
tests take predictions made up in the test file, so that they do not
follow the design. The suite holds fT doubled and halved from the stored
record of ``tests/cases/characterise``, the noise terms of a resistive
stand-in worked by hand with 4kTR, the placing of the devices of an
extracted netlist, wT of the stored zin_base output of
``tests/cases/compare`` against a hand calculation with its refusals, and
the whole command on the schematic, with a garbled dc output, a missing
figure and a netlist that ngspice cannot run. It holds the predicted P1dB
of every corner against the 1 dB point of its rho worked by hand, the IIP3
and P1dB rows just past each limit with the simulated figure above and
below the predicted one, garbled, missing and failed outputs of the ip3
and p1db post scripts, and the frozen case of section 9 with its patches
and its garbled inputs. ``tests/sasha_datasheet.test`` holds the CACE
datasheet of ``sasha datasheet``, whose run README section 6 describes.
