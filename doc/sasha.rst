=================
SASHA user manual
=================

1 Scope
=======

SASHA sizes the 2.44 GHz cascode LNA of the front end from a spec file. This
manual describes the command, the spec file, the characterisation runs, the
sizing of the LNA with the equations of ``sasha/lna.tcl``, the five files
that SASHA writes, the comparison of its predictions with the simulated
design and the CACE datasheet. ``doc/sasha_comparison.rst`` gives the
comparison in full. The mixer follows in later work.

2 Commands
==========

SASHA is a Tcl 8.6 program. Its entry is ``sasha/bin/sasha``, which the
shell or ``tclsh`` runs from any folder. The commands are below.

=====================================  ========================================
Command                                Action
=====================================  ========================================
``sasha size SPEC``                    reads SPEC, characterises Q1, its input
                                       stage and its bias path at every corner,
                                       sizes the LNA and writes the files of
                                       section 7 to ``design/lna``
``sasha size SPEC --out DIR``          the same with the files written to DIR
``sasha size SPEC --build DIR``        the same with the run folders under DIR
``sasha wiring NETLIST``               prints the layout allowances of section
                                       6.5 from an extracted netlist
``sasha compare SPEC``                 runs the characterisation and the dc,
                                       zin_base, sp, noise, ip3 and p1db
                                       benches on the schematic netlist at the
                                       typical corner and prints each predicted
                                       figure beside the simulated one
                                       (section 10)
``sasha compare SPEC --netlist X``     the same on the netlist X, schematic or
                                       extracted
``sasha datasheet LIMITS``             writes the CACE datasheet of the limits
                                       file to ``cace`` (section 11)
``sasha help``                         prints the usage
=====================================  ========================================

``size`` prints a table of the predicted figures of each corner, the
predicted catch of each fault, the count of ngspice runs and the files
written. The run folders go to ``build/sasha/NAME`` in the repository, where
NAME is the spec file name without its extension: ``design/CORNER/op``,
``ac`` and ``bias`` for the design, ``design/cd_K/CORNER/stage`` for the
stage runs of the tank grid, and ``faults/area_halved/CORNER`` for the
fault of section 6.7.

A refused spec file or a failed run prints one line on stderr that starts
with ``sasha:``. No design file is written then, since every file is made in
memory and the sizes are read back through ``sasha/schematic.tcl`` before
the first one is written. The exit status is one of the following.

======  ==========================================================
Status  Meaning
======  ==========================================================
0       the command ran to its end
1       the spec file was refused, or a run or a step failed, or the
        comparison failed
2       the command line is wrong, and the usage is printed
======  ==========================================================

3 Spec file
===========

3.1 Form
--------

A spec file holds one key and its value per line, in Tcl syntax. Comments
start with ``#``. Keys come in any order, and each is given once. The file
is read in a safe Tcl interpreter from which every command, namespace and
variable is removed, and in which only the keys exist as commands. A line
therefore cannot run code, and any other word stops the read. The project's
spec file is ``spec/lna.spec``.

::

    frequency            2.44GHz
    supply               1.2V
    corner typical       {mos tt  hbt typ  res typ  cap typ  temperature 27C}

3.2 Values
----------

A value with a unit is a number joined to its unit, with an optional SI
prefix between them. A number without its unit is refused where a unit is
required. The prefixes are below. M is mega as in SI, not milli as in SPICE.

======  ======  ======  ======  ======  ======  ======  ======  ======
f       p       n       u       m       k       M, meg  G       T
======  ======  ======  ======  ======  ======  ======  ======  ======
1e-15   1e-12   1e-9    1e-6    1e-3    1e3     1e6     1e9     1e12
======  ======  ======  ======  ======  ======  ======  ======  ======

The units dB, dBm, C (degrees Celsius) and % take no prefix. A percentage is
stored as a fraction, so 5% reads as 0.05. Every other value is stored in
its SI unit, so 137fF reads as 1.37e-13. A number may carry an exponent, as
in 1.5e3kHz. Keys of unit "none" take a plain number, and keys of unit
"whole" take a whole number without sign, prefix or decimal point.

3.3 Keys
--------

The table gives every key. Each is required, and its range includes both
ends. The keys from le_width down fix the parts that SASHA does not solve.
The keys that start with wiring are the layout allowances of section 6.5.

========================  =====  ================  ======================================================
Key                       Unit   Range             Meaning
========================  =====  ================  ======================================================
frequency                 Hz     100MHz to 10GHz   operating frequency
band_low                  Hz     100MHz to 10GHz   lower edge of the band held by S11
band_high                 Hz     100MHz to 10GHz   upper edge of the band held by S11
source_resistance         ohm    1ohm to 1kohm     source resistance at RFIN
load_resistance           ohm    1ohm to 1kohm     load resistance at RFOUT
supply                    V      1V to 1.6V        supply voltage VCC
supply_tolerance          %      0% to 20%         supply error of the supply rows
iref                      A      1uA to 1mA        reference current sunk at IREF
s21_min                   dB     0dB to 40dB       least S21 at the operating frequency
nf_max                    dB     0.1dB to 20dB     greatest noise figure
s11_max                   dB     -40dB to 0dB      greatest S11 over the band
s11_margin                dB     0dB to 20dB       design margin of the predicted worst S11 below s11_max
iip3_min                  dBm    -60dBm to 20dBm   least input third-order intercept
supply_current_max        A      10uA to 100mA     greatest DC current into the block
mu_min                    none   1 to 10           least stability factor mu
stability_low             Hz     1MHz to 100GHz    lower end of the range held by mu
stability_high            Hz     1MHz to 100GHz    upper end of the range held by mu
bondwire_inductance       H      0H to 10nH        inductance of one bond wire
bondwire_resistance       ohm    0ohm to 10ohm     resistance of one bond wire
pin_capacitance           F      0F to 2pF         package pin capacitance of each lead
pad_capacitance           F      0F to 2pF         pad capacitance of each lead
gnde_wires                whole  1 to 8            bond wires on GNDE
lb_q                      none   5 to 1000         quality factor of the board inductor Lb
lb_srf                    Hz     100MHz to 100GHz  self-resonant frequency of Lb
q1_count                  whole  1 to 64           npn13G2 instances of Q1
q1_emitters               whole  1 to 10           emitters of each Q1 instance
reference_count           whole  1 to 64           npn13G2 instances of the bias reference
reference_emitters        whole  1 to 10           emitters of each reference instance
q2_count                  whole  1 to 64           npn13G2 instances of the cascode Q2
q2_emitters               whole  1 to 10           emitters of each Q2 instance
ic_q1                     A      10uA to 10mA      collector current of Q1
cex                       F      0F to 2pF         MIM capacitor from base to emitter of Q1
ld_width                  m      2um to 30um       trace width of the load spiral Ld
ld_spacing                m      2.1um to 30um     trace spacing of Ld
ld_diameter               m      10um to 500um     inner diameter of Ld
ld_turns                  whole  1 to 10           turns of Ld
mismatch_margin           none   0 to 6            sigmas between the mean supply current and its limit
area_sigma                %      0% to 50%         area sigma of one npn13G2 instance
le_width                  m      2um to 30um       trace width of the emitter spiral Le
le_spacing                m      2.1um to 30um     trace spacing of Le
le_turns                  whole  1 to 10           turns of Le
cin                       F      10fF to 8pF       series MIM capacitor Cin from RFIN to the base
bias_resistor             ohm    100ohm to 1Mohm   RB, reference collector to the base of Q1
bias_resistor_width       m      500nm to 20um     width of the rppd RB
compensation_width        m      500nm to 20um     width of the rppd Rcomp, N times RB
reference_capacitor       F      10fF to 8pF       Cref, reference collector to GND
output_resistor           ohm    100ohm to 1Mohm   Rout, RFOUT to GND
output_resistor_width     m      500nm to 20um     width of the rppd Rout
cascode_resistor          ohm    100ohm to 1Mohm   Rcas, VCC to the base of Q2
cascode_resistor_width    m      500nm to 20um     width of the rppd Rcas
cascode_capacitor         F      10fF to 8pF       Ccas, base of Q2 to its damping resistor
cascode_damping           ohm    10ohm to 100kohm  Rcasd, Ccas to GND
cascode_damping_width     m      500nm to 20um     width of the rppd Rcasd
decoupling_capacitor      F      10fF to 8pF       Cdec, VCC to its damping resistor
decoupling_damping        ohm    10ohm to 100kohm  Rdec, Cdec to GND
decoupling_damping_width  m      500nm to 20um     width of the rppd Rdec
nmos_width                m      150nm to 100um    width of each NMOS of the IREF mirror
nmos_length               m      130nm to 10um     length of the NMOS mirror
nmos_fingers              whole  1 to 64           fingers of each NMOS
pmos_width                m      150nm to 100um    width of the PMOS mirror unit
pmos_length               m      130nm to 10um     length of the PMOS mirror
pmos_fingers              whole  1 to 64           fingers of the PMOS unit
wiring_rfin               F      0F to 1pF         layout allowance, RFIN to GND
wiring_base               F      0F to 1pF         layout allowance, base of Q1 to GND
wiring_base_emitter       F      0F to 1pF         layout allowance, base to emitter of Q1
wiring_emitter            F      0F to 1pF         layout allowance, emitter of Q1 to GND
wiring_emitter_mid        F      0F to 1pF         layout allowance, emitter of Q1 to its collector
wiring_mid                F      0F to 1pF         layout allowance, collector of Q1 to GND
wiring_tank               F      0F to 1pF         layout allowance, tank to GND
wiring_rfout              F      0F to 1pF         layout allowance, RFOUT to GND
========================  =====  ================  ======================================================

3.4 Corners
-----------

Each corner is a line ``corner NAME {FIELDS}``. NAME is made of lower-case
letters, digits and underscores, and a corner named typical is required.
FIELDS holds the five fields below, each once.

===========  ===================  ==========================================
Field        Values               Kit library
===========  ===================  ==========================================
mos          tt, ss, ff, sf, fs   mos_VALUE of cornerMOSlv.lib
hbt          typ, wcs, bcs        hbt_VALUE of cornerHBT.lib
res          typ, wcs, bcs        res_VALUE of cornerRES.lib
cap          typ, wcs, bcs        cap_VALUE of cornerCAP.lib
temperature  -55C to 150C         circuit temperature
===========  ===================  ==========================================

3.5 Relations
-------------

After every key is read, the keys below are held against each other. A
relation that fails is refused at the line of the first key named.

==================  ==================================================================
Key                 Relation
==================  ==================================================================
band_high           above band_low
frequency           from band_low to band_high
stability_low       at or below band_low
stability_high      at or above band_high
lb_srf              above band_high
ld_diameter         at least the least inner diameter of the inductor2 cell for
                    ld_width, ld_spacing and ld_turns, from ``models/spiral.tcl``
le_turns            a least inner diameter of the inductor2 cell for le_width,
                    le_spacing and le_turns of at most 500 um
==================  ==================================================================

3.6 Refusals
------------

The read stops at the first fault. Its message names the file, the line and
the key, as in ``spec/lna.spec:18: supply: '1.2' lacks its unit V``. The
faults are these.

- A word that is not a key, such as a misspelt key or a Tcl command like
  ``exec``, ``source`` or ``set``.
- A command in brackets inside a value, such as ``[exec ls]``, and a variable
  such as ``$env``. Neither runs.
- Two keys on one line, or a key called inside the value of another.
- A key given twice. The message gives the line of the first.
- A value without its unit, with a unit apart from its number, with a prefix
  on a unit that takes none, or that is no number at all.
- A value outside its range, and a relation of section 3.5 that fails.
- A brace, bracket or quote that is never closed, refused at the line that
  opens it.
- A key or the typical corner missing, refused at the last line of the file.

The read comes before any run, so a refused spec file starts no ngspice run
and writes no file.

4 Device characterisation
=========================

4.1 Runs
--------

For each corner of the spec file SASHA makes four ngspice runs on the
kit's models, each in a run folder of its own with its deck ``deck.sp``, a
copy of the kit's ``.spiceinit`` and the output ``ngspice.out``. ngspice
runs in batch mode with ``PDK=ihp-sg13g2`` and ``OMP_NUM_THREADS=1``. Each
deck takes ``.lib cornerHBT.lib hbt_CORNER`` and the corner's temperature,
and the stage and bias runs the corner's cap, res and mos libraries as
well. Q1 is written as q1_count instances of npn13G2 with q1_emitters each.

=====  ===========================================================================
Run    Circuit and result
=====  ===========================================================================
op     Q1 under the cascode Q2, whose base and collector sit at the supply, so
       that VCE of Q1 is the supply less VBE of Q2. A servo of a current source
       and a current-controlled source drives the base of Q1 until its
       collector current equals ic_q1. The run prints the operating point of
       the first Q1 instance and its model card as name = value, and the
       collector capacitances of the first Q2 instance.
ac     Q1 alone at the VBE and VCE of the op run. The collector sits on a
       voltage source, an AC short. The base takes an AC current through a
       sense source, and a 1 H choke feeds its bias. The run writes abs(ic/ib)
       from 100 MHz to 1 THz at 20 points a decade to ``gain.txt``.
stage  the input stage as the block builds it, in copies with an ideal
       emitter inductance to the board's ground. Four block copies, of 1,
       1.5, 2 and 4 nH, have the supply and GND through their bond wires, the
       damped decoupling, Cin, RB and Cref, and take an AC current into the
       RFIN pin. Three bare copies, of 1, 1.5 and 2 nH, have an ideal supply
       and ground and take the current into the base. Each copy holds Q1 at
       the VBE of the op run with Cex, Q2 with Rcas, Ccas and Rcasd, Ld, Cd,
       Cout, Rout, the RFOUT lead into the load and the layout allowances.
       The run prints the impedance and the load voltage at the band edges
       and the centre of the band (section 6.4).
bias   the bias path as the block builds it, in one copy for each of five
       PMOS ratios: IREF into the NMOS diode, the PMOS mirror, the reference
       with Rcomp, RB, Q1 with the DC resistance of Le and the GNDE wires, and
       Q2 with Rcas, each with its own supply and ground lead resistance. It
       prints the emitter current of Q1 and the supply current of each copy.
=====  ===========================================================================

The stage and bias decks name the block's ground node ground. The kit's
``.spiceinit`` lets ngspice tie a node named gnd to its ground, which would
short the GND bond wire, as signoff's ``set no_auto_gnd`` prevents in the
benches.

4.2 Record
----------

The characterisation returns one Tcl dict per corner, with the keys below.
The figures belong to Q1 as a whole. Capacitances and gm are those of one
instance times q1_count, and resistances those of one instance over
q1_count.

===========  =====  ==========================================================
Key          Unit   Value
===========  =====  ==========================================================
corner              name of the corner
hbt                 HBT library corner, typ, wcs or bcs
temperature  C      temperature of the corner
supply       V      supply voltage
count               npn13G2 instances of Q1
emitters            emitters of each instance
ic_target    A      ic_q1 of the spec file
ic           A      collector current of Q1 in the op run
ic_ac        A      collector current of Q1 in the ac run
vbe          V      base-emitter voltage of Q1
vce          V      collector-emitter voltage of Q1
gm           S      gm of the VBIC operating point, the intrinsic dIc/dVbe
cpi          F      cbe + cbex + cbeo
cmu          F      cbc + cbcx + cbep + cbco
rb           ohm    rbx at the corner temperature plus 1/gx at the bias
re           ohm    re of the model card at the corner temperature
beta                ic over ib of one instance, at DC
ft           Hz     gm / (2 pi (cpi + cmu))
ft_ac        Hz     frequency at which abs(ic/ib) of the ac run falls to one
op_folder           run folder of the op run
ac_folder           run folder of the ac run
===========  =====  ==========================================================

VBIC counts cbep, the charge of the emitter junction of its parasitic pnp,
between the extrinsic base and the collector, so it belongs to Cmu. The
overlap capacitances cbeo and cbco are fixed elements of the model card and
are read from it. rbx and re are taken to the corner temperature by the VBIC
rule r (T/Tnom)^x with the card's xrbx and xre. Self-heating of the device,
under 1 K at this bias, is left out of that rule.

ft_ac is found between the two rows of ``gain.txt`` where abs(ic/ib) first
falls through one, by interpolation on the logarithms of frequency and gain.

4.3 Record at the typical corner
--------------------------------

The table gives the record of ``sasha/bin/sasha size spec/lna.spec`` at the
typical corner: eight instances of two emitters at 1.4 mA, hbt_typ, 27 C and
1.2 V.

========  ==========  ========  ==========
Figure    Value       Figure    Value
========  ==========  ========  ==========
vbe       0.7868 V    rb        6.094 ohm
vce       0.3694 V    re        1.782 ohm
gm        51.17 mS    beta      800.5
cpi       56.77 fF    ft        90.10 GHz
cmu       33.60 fF    ft_ac     95.94 GHz
========  ==========  ========  ==========

fT from the ac run lies 6.5 percent above fT computed from the capacitances.
The ac run also sees the base and emitter resistances and the current
through Cmu into the shorted collector, which the computed fT leaves out.
``tests/sasha_characterise.test`` holds the two within a ratio of 1.19, the
agreement ratio of the comparison that SASHA will print.

4.4 Failures
------------

Each failure stops SASHA with a message that names the run folder. A run
fails when ngspice exits with a status other than 0, when its output holds a
line that starts with Error or a fatal error, when a figure is missing,
printed twice or not a number, when ``gain.txt`` is missing, holds a row
that is not two numbers or never falls to one, when the first row of
``gain.txt`` is already at or below one, when the collector current of
the op or ac run lies more than 0.5 percent from ic_q1, when the stage run
holds Q1 more than 2 percent from it, and when a bias run gives no positive
emitter current. The kit's ``.spiceinit``
must exist under ``$PDK_ROOT``, which defaults to ``/opt/pdk``.

ngspice prints a note that its temperature limiting function received NaN
at the corners away from 27 C, followed by dynamic gmin stepping. A plain
operating point of one npn13G2 at 85 C prints the same note. It is not an
error line and does not fail the run.

5 Procedures
============

The parts of SASHA call the procedures below. A spec is the dict that
``::sasha::spec::read`` returns, with the keys file, value, text, line and
corners. value, text and line are dicts keyed by the spec key, holding the
stored value, the text as written and the line. corners maps each corner
name, in the order of the file, to its fields. The equations of
``sasha/lna.tcl`` are listed in section 6.1.

============================================================  ================================================
Procedure                                                     Result
============================================================  ================================================
``::sasha::spec::read FILE``                                  the spec, or an error naming file, line and key
``::sasha::spec::get SPEC KEY``                               the stored value of KEY
``::sasha::spec::corners SPEC``                               the corner names in the order of the file
``::sasha::spec::value KEY TEXT``                             TEXT checked against KEY and stored
``::sasha::spec::number TEXT UNIT``                           TEXT read with its prefix, UNIT {} for none
``::sasha::characterise::settings SPEC CORNER``               bias, devices, libraries and temperature of Q1
``::sasha::characterise::input_device SETTINGS FOLDER``       the record of section 4.2, from the op and ac runs
``::sasha::characterise::cascode SETTINGS FOLDER``            the collector capacitance of Q2 from the op run
``::sasha::characterise::input_stage SETTINGS STAGE FOLDER``  the impedances and load voltages of the stage run
``::sasha::characterise::bias_path SETTINGS BIAS FOLDER``     the currents of the bias run for each ratio
``::sasha::characterise::corners SPEC FOLDER``                a dict of records keyed by corner
``::sasha::characterise::run FOLDER DECK``                    runs DECK in an emptied FOLDER
``::sasha::characterise::figures FOLDER NAMES``               the figures NAMES of ``FOLDER/ngspice.out``
``::sasha::size::run SPEC NAME FOLDER``                       the sizes, the predictions and their sections
``::sasha::size::mim_size C NAME``                            the square cap_cmim of C on the drawing step
``::sasha::size::rppd_length R W NAME``                       the rppd length of R at width W
``::sasha::size::spiral_diameter L W S N``                    the inner diameter of an inductor2 spiral of L
``::sasha::size::tank VALUES``                                Cout and the Cd that tunes the tank
``::sasha::size::fit_device DEVICE STAGE CEX FREQUENCY``      gm, Cpi and Cmu fitted to a bare stage
``::sasha::size::sizes_text SIZES NAME SHOWN``                the text of ``sizes.tcl``
``::sasha::size::predicted_text NAME SECTIONS``               the text of ``predicted.txt``
``::sasha::wiring::read_netlist FILE``                        the wiring capacitors of an extracted netlist
``::sasha::wiring::allowances CAPACITORS``                    the layout allowances of section 6.5
``::sasha::main ARGUMENTS``                                   the exit status of a command line
============================================================  ================================================

The variable ``::sasha::characterise::runs`` counts the ngspice runs
started since the program began.

6 LNA sizing
============

6.1 Equations
-------------

``sasha/lna.tcl`` holds the LNA equations of the plan, section 4.4, as
procedures on dicts of plain SI numbers, with no file and no run. The
thesis is "Bluetooth Low Energy RF Front-End for Low-Voltage Applications
in CMOS Technology". Its procedure is written for a MOS input device, and
each equation is recast for the HBT as the plan states. The table names
each procedure and its source.

=====================  =====================================  ===============================================
Figure                 Procedure                              Source
=====================  =====================================  ===============================================
Input impedance        ``ladder``, ``input_impedance``,       thesis 2.1.2, equation 2.1, recast for the
                       ``s11_band``                           whole ladder from the board side of the pin
Transit frequency      ``transit``                            thesis 2.1.8, equation 2.24, wT = gm/Ct with
                                                              Ct = Cpi + Cmu + Cex
Noise factor           ``noise``                              thesis 2.1.4, each source of the matched,
                                                              degenerated HBT stage as its own term
Gain                   ``gain``, ``tank_resistance``          thesis 2.1.5, equations 2.9 and 2.10, with
                                                              Rp from ``models/spiral.tcl``
Linearity              ``linearity``                          thesis 2.1.6, equations 2.11 to 2.17, as a
                                                              Volterra series of the exponential law
Stability              ``stability``,                         thesis 2.1.7, equations 2.20 and 2.21, with
                       ``predicted_sparameters``              mu of Edwards and Sinsky
Headroom               ``headroom``                           plan, section 3.3
Bias and budget        ``bias``, ``budget``                   plan, section 3.2, and ``doc/lna_sizing.rst``,
                                                              section 2
=====================  =====================================  ===============================================

``tests/sasha_lna.test`` holds each of them against hand calculations.
The sizing of section 6.3 takes the noise, linearity, headroom and bias
terms from these equations, and the match and the gain from the ladder
of section 6.4, which puts the stage run in the place of the equations'
device network.

6.2 Kit parts
-------------

The fixed and solved capacitors are square cap_cmim devices and the
resistors rppd devices, sized from the kit's figures below on a 10 nm
drawing step. ``tests/sasha_size.test`` holds both by hand and holds the
hand figures against an ngspice run of the kit's own models.

============================  =========================  ==================================================
Figure                        Value                      Source in the kit
============================  =========================  ==================================================
MIM capacitance of area       1.5 fF/um2                 cmim_caspec of ``sg13g2_tech.json``, cap_carea of
                                                         ``cornerCAP.lib``
MIM capacitance of perimeter  40 aF/um over 2 (w + l)    cmim_cpspec, CJSW of cmim_core in
                                                         ``capacitors_mod.lib``
MIM corner                    1.1 at cap_wcs, 0.9 at     cap_carea of ``cornerCAP.lib``
                              cap_bcs, area term
MIM series resistance         55 mohm                    R1 of cap_cmim in ``capacitors_mod.lib``
Least MIM side                2.4 um                     two Vmim of TV1_a 0.42 um, 0.84 um apart, 0.36 um
                                                         (Mim_d) from the edge, so that the PCell's
                                                         TopMetal1 meets TM1.a of 1.64 um
rppd sheet resistance         260, 286 and 234 ohm at    rsh_rppd of ``cornerRES.lib``
                              typ, wcs and bcs
rppd heads                    35 ohm um each, over w     rzspec of the rppd subcircuit of
                                                         ``resistors_mod.lib``
rppd width                    w + 12 nm                  6 nm in weff of the rppd subcircuit and xw of
                                                         6 nm in the model res_rppd
Least rppd width and length   0.5 um                     rppd_minW and rppd_minL of ``sg13g2_tech.json``
============================  =========================  ==================================================

So a MIM of side s holds 1.5 fF/um2 s^2 + 160 aF/um s, and an rppd of
width w and length l holds 260 ohm l/(w + 12 nm) + 70 ohm um/w at the
typical corner. ``doc/lna_sizing.rst`` gave the rppd figures without the
12 nm, which moves a 0.5 um resistor by 2.3 percent. cmim_minLW of the
kit, 1.14 um, draws a TopMetal1 of one via's width, and the kit's DRC deck
refused a Cd of that side in a build of this work, for TM1.a and MIM.f.

The spiral Le takes the spec's width, spacing and turns, and its inner
diameter is found by bisection on ``spiral::inductance`` of
``models/spiral.tcl`` between the least diameter of the inductor2 cell and
500 um, over which the inductance rises.

6.3 Steps
---------

``sasha size`` takes the steps below in order. A step that fails stops
SASHA with its reason, and no file is written.

1. The spec is read. The parts that the spec fixes are drawn: Cin, Cex,
   Cref, Ccas and Cdec as squares, RB, Rout, Rcas, Rcasd and Rdec as rppd
   lengths at their widths, the counts and emitters of Q1, the reference
   and Q2, Ld, the mirror devices and the board part's Q and
   self-resonance.
2. Q1 is characterised at ic_q1 at every corner (op and ac runs), with the
   collector capacitance of Q2 from the op run.
3. The output network is solved at the typical corner with the network of
   ``OutputNetwork``: Ld from its model with both shunt branches, the
   collector capacitance of Q2, the tank allowance, Cd, Cout with its
   series resistance, Rout, the RFOUT lead into the load, and the VCC and
   GND leads with the damped decoupling between them. Cout is the value
   that delivers the most power from the collector current of Q2 into the
   load, with Cd tuning the tank to the design frequency at each Cout
   (plan, section 3.6).
4. The tank grid. Cd runs from the least MIM to the Cd that tunes the tank
   in four steps. For each, the stage runs of every corner are made and Le
   is chosen as in step 5, and the Cd whose least S21 over the corners at
   the design frequency is largest is kept. The base of Q2 is held to GND
   only through Rcasd, so the phase of the tank reaches the input through
   the base-collector capacitance of Q1 and Cd moves the match as well as
   the gain (section 6.4).
5. Le is the least spiral whose worst S11 over the band and the corners,
   with Lb centred as in step 8, lies s11_margin below s11_max. A smaller
   Le gives more gain. The search runs over the spirals whose total
   emitter inductance lies inside the stage run's copies, in eight steps
   and then by bisection. The spiral is drawn by its inner diameter.
6. Rcomp is drawn at the device ratio N times the drawn RB, so that the
   base currents of Q1 and the reference drop equal voltages (plan,
   section 3.2).
7. The bias equation gives the PMOS ratio nearest ic_q1. The bias runs
   take that ratio and the two on each side at every corner, and the ratio
   whose run holds Q1 nearest ic_q1 at the typical corner is kept. A ratio
   at the edge of the five is refused.
8. Lb is centred for the drawn Le: the value with the least worst S11 over
   the band and the corners, by golden section from 0.6 to 1.4 times the
   Lb that tunes the typical corner, drawn on a 0.01 nH step.
9. Every figure of section 7.2 is predicted at every corner, and S11, S21
   and NF under the faults of section 6.7.
10. The texts of the five files are made, ``sizes.tcl`` is written to the
    run folder and read back through ``sasha/schematic.tcl``, and the five
    files are written.

6.4 The input stage
-------------------

At the first cut's drawn Le and Lb the equations predicted Zin of
72.2 - j43.6 ohm with the device data of that time, where the schematic
gave 55.1 - j17.6 ohm and the extracted netlist 41.7 + j2.1 ohm
(``doc/lna_sizing.rst``, section 4). The stage runs of this work show two
causes, neither of which the equations' device network holds.

- The cascode's emitter is no AC ground. Q2 carries the same current as
  Q1, so the voltage at the collector of Q1 follows the base with a gain
  near minus one, and the base network of Q2, Ccas through the 300 ohm of
  Rcasd, lets it swing further. The base-collector capacitance of Q1 is
  multiplied by the Miller effect. The bare copies of the stage run at
  typical fit the equations' network with Cpi of 120 fF and Cmu of 78 fF
  beside the record's 57 fF and 34 fF (``typical.stage_cpi`` and
  ``typical.stage_cmu`` of ``predicted.txt``). The real part at the base
  rises by 104 ohm per nH of emitter inductance (``typical.stage_wt``)
  where gm/Ct gives 225 ohm per nH (``typical.wt``).
- The GND of the block returns through one bond wire of 1 nH, and the
  output current moves it. Cd, Rcasd, Rdec, Cref, the substrate of Q1 and
  the wiring at the base return to that node, so the output reaches the
  input through them. The block copies carry that wire, and with it the
  predicted Zin lies within 2.5 ohm of the sign-off figures at every
  corner (section 7.3).

SASHA therefore takes the match and the gain from the block copies. The
stage run gives the impedance at the RFIN pin and the load voltage per
ampere into it for four ideal emitter inductances at three frequencies
over the band. At each frequency both are polynomials in the emitter
impedance through the four copies, and between the frequencies
polynomials in frequency. The emitter branch of a drawn Le is the spiral's
series resistance at the corner's temperature with the GNDE wires, and its
inductance, so the polynomial is taken at a complex emitter impedance. The
ladder outside the pin, the pad, the bond wire, the pin and Lb, is
written out in ``Ladder``. The bare copies give the fitted device that the
noise and linearity equations take, and the equations' own ladder with
it gives ``le_equation``, ``lb_equation`` and ``zin_equation`` for the
comparison of issue 4, beside gm/Ct as ``wt``. At the drawn Le and Lb the
equations with the fitted device give Zin of 45.1 + j1.5 ohm at typical,
where the stage ladder gives 37.7 + j0.1 ohm.

The stage run holds Q1 at the VBE of the op run, at ic_q1, where the bias
run puts it 0.7 percent lower at typical (``typical.ic_q1_run``). The
predicted S21 of the design of this commit lies 0.1 to 0.5 dB above the
sign-off figures (section 7.3), a gap that this work leaves open.

6.5 Layout allowances
---------------------

The extracted netlist holds wiring capacitance that no equation can know,
and its effect on the match is as large as that of Le. The spec states it
as the allowances below, each a capacitor of the stage run, and
wiring_rfin a capacitor from the pin to GND in the stage run. The values
are those of the first-cut layout of commit 2073320, summed from
``build/lna/lna_extracted.spice`` by ``sasha/bin/sasha wiring``. The
layout of this commit's sizes gave the same values within 0.5 fF.

===================  ========  =====================================================
Key                  Value     Wiring capacitors of the extraction
===================  ========  =====================================================
wiring_rfin          12.6 fF   RFIN to any net outside the six of this table
wiring_base          35.6 fF   base of Q1 to such nets, and RFIN to base
wiring_base_emitter  27.3 fF   base to emitter of Q1
wiring_emitter       23.5 fF   emitter of Q1 to such nets
wiring_emitter_mid   7.8 fF    emitter of Q1 to its collector
wiring_mid           14.0 fF   collector of Q1 to such nets
wiring_tank          40.6 fF   tank to such nets, and the collector of Q1 to the tank
wiring_rfout         9.9 fF    RFOUT to such nets, and the tank to RFOUT
===================  ========  =====================================================

A capacitor between two of the six nets counts to the later one in the
order RFIN, base, emitter, mid, tank, RFOUT, except the base to emitter
and the emitter to mid, which have keys of their own. The capacitance that
the extraction writes for each spiral at its terminals stands for the
model's oxide capacitance, which the stage run's Ld carries, and is left
out. It reaches the tank through the spiral's substrate resistance of
1.56 kohm, so its difference from the model moves the tank by about
1 fF.

The floorplan moves these values. After a new floorplan, the allowances
are renewed from its extraction with ``sasha/bin/sasha wiring
build/lna/lna_extracted.spice``, the spec's section of layout allowances
is replaced with the lines it prints, and SASHA is run again. The spec's
comment names the layout that the values come from.

6.6 Design margin of S11
------------------------

Over the corners the imaginary part of Zin spreads by about 30 ohm, from
the HBT corner, the temperature and the MIM corner. The worst S11 over the
band and the corners therefore lies near -11 dB for any Le that keeps the
gain, and each tenth of a nH of Le buys a little S11 for S21. The spec
states the margin as s11_margin, 2 dB, for the spread of the mismatch
samples and the error of the prediction. At 1 dB the sign-off run of the
side-by-side floorplan left the worst mismatch sample at slow_hot 0.1 dB
inside the limit, and S21 kept 2.5 dB of margin. ``predicted.txt`` gives the Le
and the least S21 of each Cd of the tank grid as ``tank_grid_*``.

6.7 Faults
----------

SASHA predicts S11, S21 and NF under the three emitter faults of the plan,
section 6.3, at every corner, and the margin by which each row is failed,
positive where the fault is caught. The patches in ``tests/faults`` plant
the same changes in a copy for signoff.

==========================  ==================================================================
Fault                       Change and prediction
==========================  ==================================================================
emitter_inductance_doubled  Le drawn at twice its inductance at its width, spacing and turns,
                            and the GNDE lead with half its wires. The stage run of the design
                            is taken at the doubled emitter branch, inside its 4 nH copy.
emitter_area_halved_gain    Q1 with half its emitters. The bias run gives the collector current
                            at the design's PMOS ratio, and Q1 is characterised and its stage
                            run made at that current.
emitter_area_halved_nf      the same change, held against the nf row.
==========================  ==================================================================

The diameter of the doubled spiral is ``emitter_inductance_doubled.le_d``
of ``predicted.txt``, and the patch draws that value. A new sizing asks
for a new patch, and ``tests/sasha_size.test`` fails while the two differ.

7 Outputs
=========

7.1 Files
---------

``sasha size`` writes the five files below. Each says in its first lines
that SASHA wrote it from the spec file, named as on the command line and
relative to the repository where it lies inside it.

==================  ===========================================================
File                Content
==================  ===========================================================
``sizes.tcl``       every size and bias value as ``set lna(KEY) VALUE``, in SI
                    units, with the keys that ``sasha/schematic.tcl`` and
                    ``layout/lna.tcl`` read and ic_q1
``lna.sch``         the xschem schematic of ``sasha/schematic.tcl``
``lna.sym``         its symbol
``board.spice``     Lb, its Q and self-resonance and the instance counts, as
                    .param lines for the benches
``predicted.txt``   every predicted figure and term as NAME = VALUE
==================  ===========================================================

``make`` writes the same files to ``build/lna/design``, and the rebuilt
check of ``signoff/lna.toml`` holds them equal to the committed ones.

7.2 Predicted figures
---------------------

The first sections of ``predicted.txt`` give the drawn parts at the
typical corner (cin, cex, cd, cout, cref, ccas, cdec in farads, rb, rcomp,
rout, rcas, rcasd, rdec in ohms, le_spiral, le, lb, ld in henries) with the
terms of the solution, and the steps of the ladder at typical
(``typical.step_STEP_re`` and ``_im``). The figures of each corner follow,
named CORNER.NAME, in the groups below.

==================================  ==============================================================
Names                               Figures
==================================  ==============================================================
device_ic to device_ft_ac           the record of section 4.2
ct, wt, ft_stage, le_plain          Ct, gm/Ct, gm/(2 pi Ct) and Rs/wT from the record
stage_wt, stage_gm, stage_cpi,      the slope of the real part of the bare copies, and the fitted
stage_cmu, stage_ct, stage_wt_fit,  device with its largest miss in ohm
stage_fit_miss
emitter_r, emitter_l                the emitter branch of the drawn Le with the GNDE wires
zin_re, zin_im, s11_max_db,         Zin at the design frequency, the worst S11 over the band and
s11_worst_hz, s21_db                its frequency, S21, from the stage ladder
noise_TERM, noise_factor, nf_db     each noise term of ``noise`` and the noise figure
zin_equation_re, zin_equation_im,   Zin and the gain terms of the equations with the fitted device
gain_*
iip3_dbm, cubic_part,               IIP3 of ``linearity`` and its three parts
difference_part, sum_part
p1db_dbm                            P1dB taken from iip3_dbm by the cubic relation below, not
                                    from a compression run
s22_db, mu                          of ``predicted_sparameters`` and ``stability``
vbe_q2, vce_q1, margin_low          ``headroom``, with the margin to the 0.4 V of the model card
ic_q1_equation, ic_q1_run,          the collector current of the bias equation and of the bias run,
supply_run, supply_with_spread,     the supply current of the run, and with mismatch_margin times
supply_sigma                        the sigma of ``budget``
s21_margin_db, nf_margin_db,        the margin of each row, positive where it is met
s11_margin_db, iip3_margin_db,
supply_margin
==================================  ==============================================================

SASHA runs no compression analysis. p1db_dbm assumes that the stage
compresses through the same third-order term as its intercept. For
y = a1 x + a3 x^3, one tone of amplitude X loses 1 dB of gain where
3/4 abs(a3/a1) X^2 = 1 - 10^(-1/20) = 0.108749, against X^2 =
4/3 abs(a1/a3) at the intercept. P1dB therefore lies 10 log10(0.108749) =
-9.64 dB from IIP3, both as available power of the 50 ohm source. On the
present design the p1db bench put P1dB 7.4 dB below the ip3 bench's IIP3
(``doc/sasha_comparison.rst``, section 5).

Each fault then gives its change, s11_max_db, s21_db and nf_db at every
corner, the margin of its catch at each corner and the largest of them,
the corner of that largest margin and whether the prediction catches it.

7.3 Predictions against sign-off
--------------------------------

The table gives the figures of ``design/lna/predicted.txt`` beside those of
``signoff run signoff/lna.toml`` on the extracted netlist of the same sizes,
from ``.ci/run`` on commit dc0a93d (``doc/lna_sizing.rst``, section 8). Zin
is in ohm and the rest in dB. Each pair gives SASHA's figure first and
sign-off's second.

=========  ==============  ==============  ===============  ===============  ============
Corner     Zin SASHA       Zin sign-off    S11              S21              NF
=========  ==============  ==============  ===============  ===============  ============
typical    44.4 + j0.6     43.5 + j0.9     -19.69 / -18.82  18.23 / 18.14    1.25 / 1.45
slow_cold  48.1 + j3.3     46.7 + j5.0     -19.29 / -17.69  19.24 / 18.98    1.00 / 1.22
slow_hot   42.2 + j15.5    41.2 + j15.9    -12.01 / -11.64  16.88 / 16.73    1.71 / 2.00
fast_cold  46.5 - j18.4    45.6 - j17.8    -12.01 / -12.07  19.10 / 19.02    0.88 / 1.03
fast_hot   41.5 - j4.8     41.1 - j5.4     -16.56 / -16.07  16.96 / 17.03    1.44 / 1.62
=========  ==============  ==============  ===============  ===============  ============

The prediction puts S11 up to 1.6 dB below the sign-off figure and within
0.1 dB of it at fast_cold, S21 up to 0.26 dB above it and NF 0.15 to 0.29 dB
below it. The noise equations leave out Q2, the mirror, Rcasd and the GND
wire, as ``sasha compare`` lists them. The faults were predicted and run as
below, each margin being the distance past the limit at the corner named,
positive where the row fails. The sign-off figures come from ``.ci/run`` on
commit e0a4e5b, with the same sizes.

==========================  =========  ==================  ==================
Fault                       Row        SASHA               Sign-off
==========================  =========  ==================  ==================
emitter_inductance_doubled  s11        +3.58 at fast_cold  +3.23 at fast_cold
emitter_area_halved_gain    s21        +0.23 at fast_hot   +0.13 at fast_hot
emitter_area_halved_nf      nf         -1.76 at slow_hot   -1.63 at slow_hot
==========================  =========  ==================  ==================

8 Time of a run
===============

``sh perf/sasha_size.sh`` runs ``sasha size spec/lna.spec`` on one
processor with one ngspice thread, with the files written to its build
folder, and prints the wall time and the count of ngspice runs. It judges
nothing. The aim is a whole run under 30 seconds. A run makes 55 ngspice
runs: the op and ac runs of the five corners, the stage runs of the four
Cd of the tank grid at the five corners, the bias runs of the five
corners, and the op, ac, stage and bias runs of the halved emitter area
at the five corners. Two runs of the script on this machine, an 8-core
Xeon shared with other work, printed 29.12 and 28.97 s for the 55 runs.

9 Tests
=======

``tests/sasha_spec.test`` holds the spec reader with the cases in
``tests/cases/spec``. ``tests/sasha_characterise.test`` holds the
characterisation, with stored ngspice outputs in
``tests/cases/characterise``, one characterisation at typical on the kit
and one whole ``sasha size``. ``tests/sasha_lna.test`` holds the equations
by hand. ``tests/sasha_size.test`` holds the sizing: the MIM and rppd
figures by hand and against the kit's models, the spiral inversion, the
output network by hand, the stage fit on a known device, the choice of the
PMOS ratio in both orders and at the edge, the margins, the allowances of
``tests/cases/wiring_extracted.spice`` by hand, refused spec files that
leave the output folder untouched, the first lines of the committed files,
the read-back of ``sizes.tcl``, a ``sasha size`` that writes the committed
files exactly, and the fault patches. ``make test`` runs them with the
other suites.

``tests/sasha_linearity.test`` holds the Volterra linearity against
ngspice on stages written as element lists. ``tests/linearity_spice.tcl``
writes a list as a deck, with the source as an EMF behind RS and Q1 as the
exponential law in B sources, runs it through
``::sasha::characterise::run`` and takes IIP3 and P1dB from the records
with the procedures of ``benches/spectrum.tcl`` and
``benches/twotone.tcl``. Until the element-list equations land in
``sasha/lna.tcl``, the suite holds the reference calculation of
``tests/linearity_volterra.tcl``. The table gives its figures at the
typical device of the record beside those of ngspice, in dBm.

===============================  ==========  =======  ===========
Figure                           Calculated  ngspice  Difference
===============================  ==========  =======  ===========
Memoryless stage, IIP3 by hand   -3.934      -3.946   +0.012
Stage, IIP3                      -16.992     -16.971  -0.022
Stage, P1dB                      -28.461     -28.339  -0.122
Stage fed through 20 kohm, IIP3  -14.220     -14.129  -0.091
Stage fed through 20 kohm, P1dB  -23.031     none     listed miss
===============================  ==========  =======  ===========

The tolerances are 0.3 dB on IIP3 and 0.5 dB on P1dB. The fault
linearity_difference_conjugate moves the stage's IIP3 0.72 dB from
ngspice, and linearity_p1db_exponent moves its P1dB 2.65 dB from it, so
both fail. Through 20 kohm the gain in ngspice fell at most 0.80 dB up to
-8 dBm, and the suite lists that stage's P1dB as a known miss.

10 Comparison
=============

``sasha compare`` reads ``design/lna/predicted.txt`` and compares each
figure of the typical corner with the one that ngspice gives on the sized
design: fT of Q1 with the unity current gain frequency of the
characterisation, gm/Ct with the real part at the base over the emitter
inductance, Zin, each term of the noise equation with ngspice's output
noise of the devices that make it, NF, S21, S11, S22 and mu with the sp
bench, the supply current, the current, VBE and VCE of Q1 with the dc
bench, and IIP3 and P1dB with the ip3 and p1db benches and their post
scripts. Gains compare as power ratios, IIP3 and P1dB as ratios of their
powers in mW, noise terms and factors as ratios of F - 1 and of the term,
Im Zin as a difference over 50 ohm, and the rest as ratios. A ratio below 1.19 agrees, one from 1.19 to 1.68 is a small
mismatch and one of 1.68 or more is gross. A gross mismatch that
``sasha/known_mismatches.tcl`` does not list, or a figure that one side
lacks, ends the command with status 1. ``doc/sasha_comparison.rst`` gives
the runs, the rows, the placing of the noise sources, the table of the
present design and the causes of its listed misses.

The procedures of ``sasha/compare.tcl`` are below.

=====================================================  ================================================
Procedure                                              Result
=====================================================  ================================================
``::sasha::compare::measure CLASS P S``                the measure of a pair in its class
``::sasha::compare::verdict CLASS M``                  agrees, small or gross
``::sasha::compare::read_predicted FILE``              the NAME = VALUE lines of ``predicted.txt``
``::sasha::compare::read_known FILE``                  the listed misses as row, netlists and cause
``::sasha::compare::judge P S FAILED C KNOWN KIND``    the rows with their verdicts
``::sasha::compare::table JUDGED LEFT``                the lines of the table and the failure count
``::sasha::compare::simulate SPEC P NETLIST CFG DIR``  the simulated figures and the failed runs
``::sasha::compare::netlist_parts FILE``               model and nets of each instance of lna
``::sasha::compare::noise_vectors DIR FREQUENCY``      the onoise vectors of a noise run
``::sasha::compare::noise_terms VECTORS PARTS``        output noise power by term and left-out group
``::sasha::compare::noise_figures SUMS CELSIUS``       the terms, the groups and F
``::sasha::compare::run DIR DECK INIT``                runs DECK with the init lines in the .spiceinit
``::sasha::compare::bench_deck FILE SETTINGS``         a bench deck with the corner and the netlist
``::sasha::compare::post DIR SCRIPT``                  runs a post script on a run folder, as signoff
``::sasha::compare::post_figures FILE NAMES``          the named figures of a post script's output
=====================================================  ================================================

11 CACE datasheet
=================

``sasha datasheet signoff/lna.limits.toml`` writes ``cace/lna.yaml`` for
CACE 2.13 with the rows and corners of the locked limits, a corner file of
kit libraries and temperature for each corner and its mismatch sample in
``cace/corners``, an xschem testbench for each bench in ``cace/templates``
that holds the bench deck in one code block, and ``cace/spiceinit``, the
kit's with ``set no_auto_gnd``. The figures of the sp bench come from
``benches/sp_post.tcl`` through ``cace/scripts/sp_figures.py``. The rows
whose bench is not written yet, iip3 and p1db, and core_area, the layout
area that signoff measures, are named in a comment at the end of the
datasheet. README section 6 gives the run of CACE and what it could not
do.
