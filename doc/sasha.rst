=================
SASHA user manual
=================

1 Scope
=======

SASHA sizes the 2.44 GHz cascode LNA of the front end from a spec file. This
manual describes the part that is built: the command, the spec file reader
and the characterisation of the input device Q1. The LNA equations and the
writers of the design files follow in later work, and sections 6 and 7 say
what is missing.

2 Commands
==========

SASHA is a Tcl 8.6 program. Its entry is ``sasha/bin/sasha``, which the
shell or ``tclsh`` runs from any folder. The commands are below.

===============================  ==============================================
Command                          Action
===============================  ==============================================
``sasha size SPEC``              reads SPEC, characterises Q1 at every corner
                                 of SPEC and prints the device record of each
                                 corner and the count of ngspice runs
``sasha size SPEC --build DIR``  the same with the run folders under DIR
``sasha help``                   prints the usage and the state of ``size``
===============================  ==============================================

``size`` stops after the characterisation for now. It writes no design file,
and its last line says so. The run folders go to
``build/sasha/NAME/CORNER/op`` and ``build/sasha/NAME/CORNER/ac`` in the
repository, where NAME is the spec file name without its extension.

A refused spec file or a failed run prints one line on stderr that starts
with ``sasha:``. The exit status is one of the following.

======  ==========================================================
Status  Meaning
======  ==========================================================
0       the command ran to its end
1       the spec file was refused, or a run failed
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
ends.

====================  =====  ==================  ========================================================
Key                   Unit   Range               Meaning
====================  =====  ==================  ========================================================
frequency             Hz     100MHz to 10GHz     operating frequency
band_low              Hz     100MHz to 10GHz     lower edge of the band held by S11
band_high             Hz     100MHz to 10GHz     upper edge of the band held by S11
source_resistance     ohm    1ohm to 1kohm       source resistance at RFIN
load_resistance       ohm    1ohm to 1kohm       load resistance at RFOUT
supply                V      1V to 1.6V          supply voltage VCC
supply_tolerance      %      0% to 20%           supply error of the supply rows
iref                  A      1uA to 1mA          reference current sunk at IREF
s21_min               dB     0dB to 40dB         least S21 at the operating frequency
nf_max                dB     0.1dB to 20dB       greatest noise figure
s11_max               dB     -40dB to 0dB        greatest S11 over the band
iip3_min              dBm    -60dBm to 20dBm     least input third-order intercept
supply_current_max    A      10uA to 100mA       greatest DC current into the block
mu_min                none   1 to 10             least stability factor mu
stability_low         Hz     1MHz to 100GHz      lower end of the range held by mu
stability_high        Hz     1MHz to 100GHz      upper end of the range held by mu
bondwire_inductance   H      0H to 10nH          inductance of one bond wire
bondwire_resistance   ohm    0ohm to 10ohm       resistance of one bond wire
pin_capacitance       F      0F to 2pF           package pin capacitance of each lead
pad_capacitance       F      0F to 2pF           pad capacitance of each lead
gnde_wires            whole  1 to 8              bond wires on GNDE
lb_q                  none   5 to 1000           quality factor of the board inductor Lb
lb_srf                Hz     100MHz to 100GHz    self-resonant frequency of Lb
q1_count              whole  1 to 64             npn13G2 instances of Q1
q1_emitters           whole  1 to 10             emitters of each Q1 instance
reference_count       whole  1 to 64             npn13G2 instances of the bias reference
reference_emitters    whole  1 to 10             emitters of each reference instance
q2_count              whole  1 to 64             npn13G2 instances of the cascode Q2
q2_emitters           whole  1 to 10             emitters of each Q2 instance
ic_q1                 A      10uA to 10mA        collector current of Q1
cex                   F      0F to 2pF           MIM capacitor from base to emitter of Q1
ld_width              m      2um to 30um         trace width of the load spiral Ld
ld_spacing            m      2.1um to 30um       trace spacing of Ld
ld_diameter           m      10um to 500um       inner diameter of Ld
ld_turns              whole  1 to 10             turns of Ld
mismatch_margin       none   0 to 6              sigmas between the mean supply current and its limit
area_sigma            %      0% to 50%           area sigma of one npn13G2 instance
====================  =====  ==================  ========================================================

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

For each corner of the spec file SASHA makes two ngspice runs on the kit's
models, each in a run folder of its own with its deck ``deck.sp``, a copy of
the kit's ``.spiceinit`` and the output ``ngspice.out``. ngspice runs in
batch mode with ``PDK=ihp-sg13g2`` and ``OMP_NUM_THREADS=1``. The deck takes
``.lib cornerHBT.lib hbt_CORNER`` and the corner's temperature. Q1 is written
as q1_count instances of npn13G2 with q1_emitters each.

=====  ===========================================================================
Run    Circuit and result
=====  ===========================================================================
op     Q1 under the cascode Q2, whose base and collector sit at the supply, so
       that VCE of Q1 is the supply less VBE of Q2. A servo of a current source
       and a current-controlled source drives the base of Q1 until its
       collector current equals ic_q1. The run prints the operating point of
       the first Q1 instance and its model card as name = value.
ac     Q1 alone at the VBE and VCE of the op run. The collector sits on a
       voltage source, an AC short. The base takes an AC current through a
       sense source, and a 1 H choke feeds its bias. The run writes abs(ic/ib)
       from 100 MHz to 1 THz at 20 points a decade to ``gain.txt``.
=====  ===========================================================================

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
``gain.txt`` is already at or below one, and when the collector current of
either run lies more than 0.5 percent from ic_q1. The kit's ``.spiceinit``
must exist under ``$PDK_ROOT``, which defaults to ``/opt/pdk``.

ngspice prints a note that its temperature limiting function received NaN
at the corners away from 27 C, followed by dynamic gmin stepping. A plain
operating point of one npn13G2 at 85 C prints the same note. It is not an
error line and does not fail the run.

5 Procedures
============

The later parts of SASHA call the procedures below. A spec is the dict that
``::sasha::spec::read`` returns, with the keys file, value, text, line and
corners. value, text and line are dicts keyed by the spec key, holding the
stored value, the text as written and the line. corners maps each corner
name, in the order of the file, to its fields.

=========================================================  ================================================
Procedure                                                  Result
=========================================================  ================================================
``::sasha::spec::read FILE``                               the spec, or an error naming file, line and key
``::sasha::spec::get SPEC KEY``                            the stored value of KEY
``::sasha::spec::corners SPEC``                            the corner names in the order of the file
``::sasha::spec::value KEY TEXT``                          TEXT checked against KEY and stored
``::sasha::spec::number TEXT UNIT``                        TEXT read with its prefix, UNIT {} for none
``::sasha::characterise::settings SPEC CORNER``            bias, devices, library and temperature of Q1
``::sasha::characterise::input_device SETTINGS FOLDER``    the record of section 4.2, from two runs
``::sasha::characterise::corners SPEC FOLDER``             a dict of records keyed by corner
``::sasha::characterise::run FOLDER DECK``                 runs DECK in an emptied FOLDER
``::sasha::characterise::figures FOLDER NAMES``            the figures NAMES of ``FOLDER/ngspice.out``
``::sasha::characterise::gain_table FOLDER``               rows of frequency and gain of ``gain.txt``
``::sasha::characterise::unity_crossing TABLE``            the first frequency of a gain of one
``::sasha::characterise::record SETTINGS OP FT_AC IC_AC``  the record from the figures of the op run
``::sasha::main ARGUMENTS``                                the exit status of a command line
=========================================================  ================================================

The variable ``::sasha::characterise::runs`` counts the ngspice runs
started since the program began.

6 LNA equations
===============

The LNA equations of the plan, section 4.4, are not built yet. ``size``
does not solve the input ladder, the noise terms, the gain, the linearity,
the stability or the bias, and predicts no figure.

7 Design files
==============

The writers of ``design/lna/sizes.tcl``, the schematic and symbol,
``design/lna/predicted.txt`` and the CACE datasheet are not built yet.
``design/lna/sizes.tcl`` is still the hand-sized file of
``doc/lna_sizing.rst``, and ``sasha/schematic.tcl`` writes the schematic
from it.

8 Time of a run
===============

``sh perf/sasha_size.sh`` runs ``sasha size spec/lna.spec`` on one
processor with one ngspice thread and prints the wall time and the count of
ngspice runs. It judges nothing. The aim is a whole run under 30 seconds.
Three runs of the script on an 8-core Xeon at 2.0 GHz printed 0.51 to
0.54 s and 10 ngspice runs, two for each of the five corners.

9 Tests
=======

``tests/sasha_spec.test`` holds the spec reader with the cases in
``tests/cases/spec``. ``tests/sasha_characterise.test`` holds the
characterisation, with stored ngspice outputs in
``tests/cases/characterise`` and one characterisation at typical on the
kit. ``make test`` runs both with the other suites.
