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
``sasha compare --frozen DIR``         compares the frozen case in DIR with no
                                       run (section 10.5)
``sasha datasheet LIMITS``             writes the CACE datasheet of the limits
                                       file to ``cace`` (section 11)
``sasha help``                         prints the usage
=====================================  ========================================

``size`` prints a table of the predicted figures of each corner, the
predicted catch of each fault, the count of ngspice runs and the files
written. The run folders go to ``build/sasha/NAME`` in the repository, where
NAME is the spec file name without its extension: ``design/CORNER/op``,
``ac`` and ``bias`` for the design, ``design/typical/stage`` for the stage
run, and ``faults/area_halved/CORNER`` for the fault of section 6.7.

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

For each corner of the spec file SASHA makes the op, ac and bias runs on
the kit's models, and the stage run at the typical corner, each in a run
folder of its own with its deck ``deck.sp``, a copy of the kit's
``.spiceinit`` and the output ``ngspice.out``. ngspice runs in batch mode
with ``PDK=ihp-sg13g2`` and ``OMP_NUM_THREADS=1``. Each deck takes ``.lib
cornerHBT.lib hbt_CORNER`` and the corner's temperature, and the stage and
bias runs the corner's cap, res and mos libraries as well. Q1 is written as
q1_count instances of npn13G2 with q1_emitters each.

=====  ===========================================================================
Run    Circuit and result
=====  ===========================================================================
op     Q1 under the cascode Q2, whose base and collector sit at the supply, so
       that VCE of Q1 is the supply less VBE of Q2. A servo of a current source
       and a current-controlled source drives the base of Q1 until its
       collector current equals ic_q1. The run prints as name = value the
       operating points of the first Q1 instance and the first Q2 instance,
       each with the model card of that instance.
ac     Q1 alone at the VBE and VCE of the op run. The collector sits on a
       voltage source, an AC short. The base takes an AC current through a
       sense source, and a 1 H choke feeds its bias. The run writes abs(ic/ib)
       from 100 MHz to 1 THz at 20 points a decade to ``gain.txt``.
stage  the input stage as the block builds it, in four copies of 1.2, 1.6,
       2 and 4 nH of ideal emitter inductance to the board's ground, at the
       typical corner only. Each copy has the supply and GND through their
       bond wires, the damped decoupling, Cin, RB and Cref, Q1 at the VBE
       of the op run with Cex, Q2 with Rcas, Ccas and Rcasd, Ld, Cd, Cout,
       Rout, the RFOUT lead into the load and the layout allowances, and
       takes an AC current into the RFIN pin. The run prints the impedance
       and the load voltage at the band edges and the centre of the band. It
       is a row of the comparison and no input of the sizing (section 6.4).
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
ccs          F      cbcp, from the collector to the substrate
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
under 1 K at this bias, is left out of that rule. cbcp is the charge of the
collector junction of the parasitic pnp, which lies between the collector
and the substrate. The kit's npn13G2 puts Rsub and Csub of its subcircuit
in series with it on the way to the substrate pin, and the record leaves
them out.

``::sasha::characterise::cascode_device SETTINGS FOLDER`` gives the record
of Q2 from the op run in FOLDER, the op_folder of the record of Q1. It
follows the rules of the record of Q1 for q2_count instances of
q2_emitters emitters and has the keys below.

========  =====  ==========================================================
Key       Unit   Value
========  =====  ==========================================================
count            npn13G2 instances of Q2
emitters         emitters of each instance
ic        A      collector current of Q2 in the op run
vbe       V      base-emitter voltage of Q2
vce       V      collector-emitter voltage of Q2, equal to vbe in the op run
gm        S      gm of the VBIC operating point, the intrinsic dIc/dVbe
cpi       F      cbe + cbex + cbeo
cmu       F      cbc + cbcx + cbep + cbco
ccs       F      cbcp, from the collector to the substrate
rb        ohm    rbx at the corner temperature plus 1/gx at the bias
re        ohm    re of the model card at the corner temperature
beta             ic over ib of one instance, at DC
ft        Hz     gm / (2 pi (cpi + cmu))
========  =====  ==========================================================

The emitter current of Q2 is the collector current of Q1. The record is
refused when ic + ib of Q2 lies more than 0.5 percent from ic of Q1, and
when gm, gx or ib of Q2 is not positive. cmu + ccs of Q2 is the collector
capacitance that the op run prints for it.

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
``::sasha::characterise::input_device SETTINGS FOLDER``       the record of Q1, section 4.2, from new op and ac runs
``::sasha::characterise::read_device SETTINGS FOLDER``        the record of Q1 from op and ac runs already made
``::sasha::characterise::cascode_device SETTINGS FOLDER``     the record of Q2 from the op run of Q1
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
``::sasha::size::design SPEC SIZES CORNER``                   the design dict of the equations at a corner
``::sasha::size::predict SPEC SIZES CORNER Q1 Q2 BIAS``       the predictions of section 7.2 at a corner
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
each equation is recast for the HBT as the plan states.

Every figure of the stage comes from one small-signal network of the block
on its board, built by ``network`` from the design dict of the corner and
the records of Q1 and Q2 (section 4.2). No element is fitted to a run of
the stage. The network is solved at each frequency by ``solve``, a nodal
analysis with the current of each inductor as an unknown, so that it holds
at DC as well. A term that the recast could drop is an element of the
network with its own name, and the tables below name each.

The elements of the network are below. Node 0 is the board's ground and
node ground the block's GND pad. Each MIM capacitor carries the 55 mohm of
cap_cmim in series as ``NAME_loss``, and each spiral its series resistance
as ``NAME_loss`` with half its oxide capacitance over its substrate
resistance to ground at each end, from ``models/spiral.tcl`` at the
corner's temperature.

===============================  ===================  ==================================================
Element                          Nodes                Value
===============================  ===================  ==================================================
``source``                       src, 0               source_resistance
``lb``, ``lb_parallel``          src, pin             Lb with the series resistance of lb_q, and the
                                                      capacitance of lb_srf across it
``pin_c``                        pin, 0               pin_capacitance
``wire``                         pin, pad             one bond wire
``pad_c``                        pad, 0               pad_capacitance
``wiring_rfin``                  pad, ground          layout allowance
``cin``                          pad, base            Cin
``bias_resistor``                base, refc           RB
``cref``, ``reference``          refc, ground         Cref, and the reference's diode, the device ratio
                                                      over gm of Q1
``cex``                          base, e              Cex
``wiring_base``                  base, ground         layout allowance
``wiring_base_emitter``          base, e              layout allowance
``q1_rb``                        base, q1_base        rb of the record of Q1
``q1_cpi``, ``q1_rpi``           q1_base, q1_emitter  Cpi and beta/gm of Q1
``q1_gm``                        mid to q1_emitter    gm of Q1 times the voltage across q1_cpi
``q1_cmu``                       q1_base, mid         Cmu of Q1, to its collector node
``q1_re``                        q1_emitter, e        re of Q1
``q1_ccs``                       mid, ground          collector-substrate capacitance of Q1
``wiring_emitter``               e, ground            layout allowance
``wiring_emitter_mid``           e, mid               layout allowance
``wiring_mid``                   mid, ground          layout allowance
``le``                           e, gnde              the spiral Le
``gnde_pad``                     gnde, 0              pad_capacitance
``gnde_wire``                    gnde, 0              gnde_wires bond wires in parallel
``gnde_extra``                   after ``gnde_wire``  an added inductance, zero but for wT
``q2_*``                         cbase, tank, mid     the record of Q2 as for Q1, with its base at
                                                      cbase, collector at tank and emitter at mid
``rcas``                         vcc, cbase           Rcas
``ccas``, ``rcasd``              cbase, ground        Ccas through Rcasd
``tank``                         vcc, tank            the spiral Ld
``cd``, ``wiring_tank``          tank, ground         Cd and the tank allowance
``cout``                         tank, rfout          Cout
``output_resistor``              rfout, ground        Rout
``wiring_rfout``                 rfout, ground        layout allowance
``rfout_pad``                    rfout, 0             pad_capacitance
``rfout_wire``                   rfout, out           one bond wire
``out_pin``, ``load``            out, 0               pin_capacitance and load_resistance
``vcc_pad``, ``vcc_wire``        vcc, 0               pad_capacitance and one bond wire to the supply
``cdec``, ``rdec``               vcc, ground          Cdec through Rdec
``ground_pad``, ``ground_wire``  ground, 0            pad_capacitance and one bond wire
===============================  ===================  ==================================================

The figures and their procedures are below.

=====================  ======================================  ================================================
Figure                 Procedure and terms                     Source
=====================  ======================================  ================================================
Input impedance        ``input_impedance`` at the board side   thesis 2.1.2, equation 2.1, recast for the
and S11                of Lb. ``pin_table`` solves the         whole ladder from the board side of the pin
                       network from the pin without Lb, and
                       ``Ladder`` adds Lb by hand, so that a
                       search over Lb solves no network.
                       ``band_match`` gives the worst S11.
Transit frequency      ``transit``: wt, the rise of Re of      thesis 2.1.8, equation 2.24, recast. wt_plain
                       ``base_impedance`` per henry when       is gm/(Cpi + Cex), the value with Cmu and the
                       50 pH is added in ``gnde_extra``,       network left out
                       with current into the RFIN pad and
                       nothing outside it
S-parameters           ``sparameters``: each port driven by    the reverse path runs through ``q1_cmu``,
                       1 V behind its resistance, and the      ``q2_cmu``, the base network of Q2 and the
                       Miller factor 1 - v(mid)/v(q1_base)     GND lead
Noise factor           ``noise``, the terms below              HBT form of thesis 2.1.4
Gain                   ``gain``: gm_stage, the collector       thesis 2.1.5, equations 2.9 and 2.10, with
                       current of Q1 per volt of EMF, rp and   Rp from ``models/spiral.tcl``
                       tank_q of ``tank_resistance``, tank_v
Linearity              ``linearity``: two tones for IIP3 and   thesis 2.1.6, equations 2.11 to 2.17, as a
                       one tone for P1dB, section 6.1.1        Volterra series of the exponential law
Stability              ``stability`` on the S-parameters       thesis 2.1.7, equations 2.20 and 2.21, with
                                                               mu of Edwards and Sinsky
Headroom               ``headroom``, VCC less VBE of Q2 from   plan, section 3.3
                       its record and the drops of Rcas and
                       the emitter return
Bias and budget        ``bias``, ``budget``                    plan, section 3.2, and ``doc/lna_sizing.rst``,
                                                               section 2
=====================  ======================================  ================================================

Each noise term is the noise power at the load of one source over that of
the source resistance at 290 K. The resistors are at the corner's
temperature. The terms and their sources are below. The noise of Rdec,
Cref, the reference, the mirror, the spiral Le's substrate and the leads
of VCC, GND and RFOUT is left out, and the comparison lists it apart.

=======================  ===================================================
Term                     Source in the network
=======================  ===================================================
lb_loss                  ``lb_loss``
wire_loss                ``wire_loss``
cin_loss                 ``cin_loss``
bias_resistor            ``bias_resistor``
base_resistance          ``q1_rb``
emitter_resistance       ``q1_re``
base_shot                2 q Ic/beta from q1_base to q1_emitter
collector_shot           2 q Ic from mid to q1_emitter
le_spiral_loss           ``le_loss``
gnde_wire_loss           ``gnde_wire_loss``
cascode                  ``q2_rb``, ``q2_re`` and the two shot noises of Q2
cascode_resistor         ``rcas``
cascode_damping          ``rcasd``
tank                     ``tank_loss`` and the substrate resistances of Ld
output_resistor          ``output_resistor``
=======================  ===================================================

The collector shot term is gm Rs/2 (w Ct/gm)^2 on a matched stage, with Ct
the whole capacitance at the base. Cmu enters it through the Miller factor,
so ``predicted.txt`` gives ct as Cpi + Cex + Cmu times the magnitude of
the Miller factor beside the term.

6.1.1 Linearity
~~~~~~~~~~~~~~~

The collector current of Q1 follows ic = Ic exp(vbe/(n VT)) with
n VT = Ic/gm, and its base current the same law over beta. The second
and third derivatives give g2 = gm^2/(2 Ic) and g3 = gm^3/(6 Ic^2). The
nonlinear current of each order is injected from mid into q1_emitter,
with its base share from q1_base, at the frequency of its mix, and the
network returns it to the voltage across ``q1_cpi`` and to the load.

For IIP3 the two tones lie tone_spacing apart about the design frequency.
The second-order voltages at 2 f1 and f1 - f2 feed the third-order current
at 2 f1 - f2 in three parts, cubic_part, difference_part and sum_part. The
intercept is the available power of the source at which the product equals
the fundamental, E^2 = 4/3 abs(H1/H3) for the EMF amplitude E.

For P1dB one tone at the design frequency makes a second-order voltage at
DC and at twice the frequency. The third-order term at the fundamental is
then rho E^2 times the linear one, with rho complex, and only its part
against the linear term compresses. The gain falls by 1 dB where
abs(1 + rho E^2) = 10^(-1/20), solved as a quadratic in E^2.
``predicted.txt`` gives the magnitude and phase of rho. A memoryless
stage has rho real and negative, and its P1dB lies 9.64 dB below its IIP3.
The charges of the devices, their Early effect, Q2 and self-heating are
taken as linear.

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
2. Q1 is characterised at ic_q1 at every corner (op and ac runs), and Q2
   from the same op run, where it carries the collector current of Q1.
3. The output network is solved at the typical corner with the network of
   ``OutputNetwork``: Ld from its model with both shunt branches, the
   collector capacitance of Q2 from its record, the tank allowance, Cd
   and Cout with their series resistance, Rout, the RFOUT lead into the
   load, and the VCC and GND leads with the damped decoupling between
   them. These are the elements of the equations' network from the tank
   outward, taken from ``::sasha::lna::Output``.
   Cout is the value that delivers the most power from the collector
   current of Q2 into the load, with Cd tuning the tank to the design
   frequency at each Cout (plan, section 3.6).
4. The tank grid. Cd runs from the least MIM to the Cd that tunes the tank
   in four steps. For each, Le is chosen as in step 5, and the Cd whose
   least S21 over the corners at the design frequency is largest is kept.
   The base of Q2 is held to GND only through Rcasd, so the phase of the
   tank reaches the input through the base-collector capacitance of Q1,
   and Cd moves the match as well as the gain.
5. Le is the least spiral whose worst S11 over the band and the corners,
   with Lb centred as in step 8, lies s11_margin below s11_max. A smaller
   Le gives more gain. The search runs from the least spiral of the spec's
   width, spacing and turns to a total emitter inductance of 4 nH, in
   eight steps and then by bisection. The spiral is drawn by its inner
   diameter.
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
9. The stage run of section 6.4 is made at the typical corner.
10. Every figure of section 7.2 is predicted at every corner, and S11, S21
    and NF under the faults of section 6.7.
11. The texts of the five files are made, ``sizes.tcl`` is written to the
    run folder and read back through ``sasha/schematic.tcl``, and the five
    files are written.

Steps 3 to 8 and 10 take the equations of section 6.1 alone. The bias runs
of step 7 choose a whole PMOS ratio, and no run of the stage enters the
sizing.

6.4 Stage run
-------------

The stage run is a row of the comparison and no input of the sizing. It
holds Q1 and Q2 as the kit's models at the VBE of the op run, with Cex,
Cin, RB, Cref, the base network of Q2, Ld, Cd, Cout, Rout, the RFOUT lead
into the load, the supply and GND leads with the damped decoupling, and
the layout allowances, in four copies that differ only in an ideal
emitter inductance to the board's ground, of 1.2, 1.6, 2 and 4 nH. An AC
current into the RFIN pin, inside its pad, gives the impedance there and
the load voltage per ampere at the two band edges and the centre. At each
frequency both figures are polynomials in the emitter impedance through
the four copies, and between the frequencies polynomials in frequency.
The drawn Le with the GNDE wires enters as the complex emitter impedance
of its series resistance and inductance. ``PadToPin`` adds the pad, the
RFIN bond wire and the pin capacitance by hand, and ``Ladder`` adds Lb.
The run gives stage_zin_re, stage_zin_im, stage_s21_db and
stage_s11_max_db of the typical corner.

In ``design/lna/predicted.txt`` of commit bdc5fa1, written by
``sasha/bin/sasha size spec/lna.spec``, the stage run and the equations
agree within 0.3 ohm on Re Zin, 1.9 ohm on Im Zin and 0.07 dB on S21 at
the typical corner.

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
section 6.3, at every corner from the equations, and the margin by which
each row is failed, positive where the fault is caught. The patches in
``tests/faults`` plant the same changes in a copy for signoff.

==========================  ==================================================================
Fault                       Change and prediction
==========================  ==================================================================
emitter_inductance_doubled  Le drawn at twice its inductance at its width, spacing and turns,
                            and the GNDE lead with half its wires, on the records of the
                            design.
emitter_area_halved_gain    Q1 with half its emitters. The bias run gives the collector current
                            at the design's PMOS ratio, and Q1 and Q2 are characterised at that
                            current.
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

The first section of ``predicted.txt`` gives the drawn parts at the
typical corner (cin, cex, cd, cout, cref, ccas, cdec in farads, rb, rcomp,
rout, rcas, rcasd, rdec in ohms, le_spiral, le, lb, ld in henries) with the
terms of the solution and the tank grid of section 6.3. The figures of
each corner follow, named CORNER.NAME, in the groups below.

==================================  ==============================================================
Names                               Figures
==================================  ==============================================================
device_ic to device_ft_ac           the record of Q1, section 4.2
q2_ic to q2_beta                    the record of Q2
wt, wt_plain, ft_stage, le_plain    the slope wT of ``transit``, gm/(Cpi + Cex), wT/(2 pi) and
                                    Rs/wT
zbase_re, zbase_im                  the impedance at the base per ampere into the RFIN pad, from
                                    which wT is taken
miller, ct                          the magnitude of the Miller factor, and Cpi + Cex + Cmu times it
emitter_l                           the inductance of the drawn Le with the GNDE wires
zin_re, zin_im, s11_re, s11_im      Zin and S11 at the design frequency
s11_max_db, s11_worst_hz            the worst S11 over the band and its frequency
s21_db, s12_db                      S21 and S12 at the design frequency
s22_re, s22_im, s22_db              S22 at the design frequency
noise_TERM, noise_factor, nf_db     each noise term of ``noise`` and the noise figure
gain_gm_stage, gain_rp,             the gain terms of ``gain``
gain_tank_q, gain_tank_v
iip3_dbm, cubic_part,               IIP3 of ``linearity`` and the three parts of its third-order
difference_part, sum_part           current
p1db_dbm, rho_magnitude,            P1dB of ``linearity`` and the single-tone coefficient rho of
rho_phase_deg                       section 6.1.1 in 1/V2
mu                                  mu at the design frequency of ``stability``
vbe_q2, vce_q1, margin_low          ``headroom``, with the margin to the 0.4 V of the model card
ic_q1_equation, ic_q1_run,          the collector current of the bias equation and of the bias run,
supply_run, supply_with_spread,     the supply current of the run, and with mismatch_margin times
supply_sigma                        the sigma of ``budget``
s21_margin_db, nf_margin_db,        the margin of each row, positive where it is met
s11_margin_db, iip3_margin_db,
supply_margin
stage_zin_re, stage_zin_im,         the stage run of section 6.4, at the typical corner only
stage_s21_db, stage_s11_max_db
==================================  ==============================================================

Each fault then gives its change, s11_max_db, s21_db and nf_db at every
corner, the margin of its catch at each corner and the largest of them,
the corner of that largest margin and whether the prediction catches it.

7.3 Predictions against sign-off
--------------------------------

The table gives the figures of ``design/lna/predicted.txt`` beside those of
``signoff run signoff/lna.toml`` on the extracted netlist of the same sizes,
from ``.ci/run`` on commit 189e064 (``doc/lna_sizing.rst``, section 8). Zin
is in ohm and the rest in dB. Each pair gives SASHA's figure first and
sign-off's second.

=========  ==============  ==============  ===============  ===============  ============
Corner     Zin SASHA       Zin sign-off    S11              S21              NF
=========  ==============  ==============  ===============  ===============  ============
typical    44.3 + j0.8     43.6 + j3.0     -19.35 / -17.59  18.28 / 18.11    1.39 / 1.47
slow_cold  47.7 + j3.1     46.8 + j7.1     -19.28 / -16.42  19.33 / 18.95    1.14 / 1.24
slow_hot   42.3 + j15.4    41.3 + j18.1    -12.01 / -11.02  16.94 / 16.67    1.92 / 2.03
fast_cold  46.0 - j18.1    45.7 - j15.7    -12.03 / -12.79  19.15 / 19.03    0.97 / 1.04
fast_hot   41.5 - j4.1     41.2 - j3.3     -16.86 / -17.16  16.98 / 17.02    1.57 / 1.64
=========  ==============  ==============  ===============  ===============  ============

The prediction puts Im Zin 0.8 to 4.0 ohm below the sign-off figure at
every corner, Re Zin within 1 ohm of it, S21 up to 0.38 dB above it and NF
0.07 to 0.11 dB below it. The noise that the equations leave out, section
6.1, is 0.019 of F - 1 on the extracted netlist at typical. The faults
were predicted and run as below, each margin being the distance past the
limit at the corner named, positive where the row fails, from the same
run.

==========================  =========  ==================  ==================
Fault                       Row        SASHA               Sign-off
==========================  =========  ==================  ==================
emitter_inductance_doubled  s11        +3.58 at fast_cold  +2.95 at fast_cold
emitter_area_halved_gain    s21        +0.23 at fast_hot   +0.13 at fast_hot
emitter_area_halved_nf      nf         -1.70 at slow_hot   -1.60 at slow_hot
==========================  =========  ==================  ==================

8 Time of a run
===============

``sh perf/sasha_size.sh`` runs ``sasha size spec/lna.spec`` on one
processor with one ngspice thread, with the files written to its build
folder, and prints the wall time and the count of ngspice runs. It judges
nothing. The aim is a whole run under 30 seconds. A run makes 31 ngspice
runs: the op and ac runs of the five corners, the bias runs of the five
corners, the stage run at the typical corner, and the op, ac and bias runs
of the halved emitter area at the five corners. The rest is the network
of section 6.1, solved 2610 times by the searches of section 6.3 and
the predictions. A run of the script on this machine, an 8-core Xeon
shared with other work, printed 22.10 s for the 31 runs. Before the solver
ordered its unknowns by the count of their elements, two runs printed
78.65 and 98.86 s.

9 Tests
=======

``tests/sasha_spec.test`` holds the spec reader with the cases in
``tests/cases/spec``. ``tests/sasha_characterise.test`` holds the
characterisation, with stored ngspice outputs in
``tests/cases/characterise``, one characterisation at typical on the kit
and one whole ``sasha size``. ``tests/sasha_lna.test`` holds the equations
by hand. ``tests/sasha_size.test`` holds the sizing: the MIM and rppd
figures by hand and against the kit's models, the spiral inversion, the
output network by hand, the stage run's pad and pin by hand, the choice of the
PMOS ratio in both orders and at the edge, the margins, the allowances of
``tests/cases/wiring_extracted.spice`` by hand, refused spec files that
leave the output folder untouched, the first lines of the committed files,
the read-back of ``sizes.tcl``, a ``sasha size`` that writes the committed
files exactly, and the fault patches. ``make test`` runs them with the
other suites.

``tests/sasha_linearity.test`` holds the Volterra series of
``::sasha::lna::volterra`` against ngspice, a second simulation of the same
network. ``tests/linearity_spice.tcl`` writes an element list as a deck,
with the source as an EMF behind RS and Q1 as the exponential law in B
sources, runs it through ``::sasha::characterise::run`` and takes IIP3 and
P1dB from the records with the procedures of ``benches/spectrum.tcl`` and
``benches/twotone.tcl``. The stages are a hand-written cascode stage with
nonzero Cpi, Cex, Le and Lb, fed through 1 Mohm or 20 kohm, and the whole
network of the LNA that ``network`` builds at the typical corner of the
frozen case of section 10. The table gives the figures of the suite's run
in dBm at the typical device of the record.

===============================  ==========  =======  ===========
Figure                           Calculated  ngspice  Difference
===============================  ==========  =======  ===========
Memoryless stage, IIP3 by hand   -3.934      -3.946   +0.012
Stage, IIP3                      -16.992     -16.971  -0.022
Stage, P1dB                      -28.461     -28.339  -0.122
Stage fed through 20 kohm, IIP3  -14.220     -14.129  -0.091
Stage fed through 20 kohm, P1dB  -23.031     none     listed miss
LNA network, IIP3                -11.234     -11.150  -0.084
LNA network, P1dB                -20.170     none     listed miss
===============================  ==========  =======  ===========

The tolerances are 0.3 dB on IIP3 and 0.5 dB on P1dB. The fault
linearity_difference_conjugate moves the stage's IIP3 0.72 dB from
ngspice, and linearity_p1db_exponent moves its P1dB 2.65 dB from it, so
both fail. Where the base is held stiffly at DC, through 20 kohm or
through RB and the reference's diode in the LNA, the exponential law alone
does not compress the gain by 1 dB. The gain through 20 kohm fell at most
0.80 dB up to -8 dBm, and the LNA's network kept its gain up to 0 dBm,
where it had risen by 0.38 dB. The suite lists both P1dB cases as known
misses. The P1dB that the p1db bench gives on the kit's models therefore
comes from what the equations leave out, and the p1db row of the
comparison does not show that the third-order term is right.

10 Comparison
=============

10.1 Rows
---------

``sasha compare`` reads ``design/lna/predicted.txt`` and compares each
figure of the typical corner with the one that ngspice gives on the sized
design: fT of Q1 with the unity current gain frequency of the
characterisation, wT with the slope of the real part at the base of Q1,
Zin of the equations and of the stage run, each term of the noise
equation with ngspice's output noise of the devices that make it, NF, S21
of the equations and of the stage run, S11, S12, S22 and mu with the sp
bench, the supply current, the current, VBE and VCE of Q1 with the dc
bench, and IIP3 and P1dB with the ip3 and p1db benches and their post
scripts. S11, S12 and S22 are taken at the design frequency from the sp
bench's band sweep, and the worst S11 over the band is a row of its own.

The zin_base bench drives the RFIN pin with 1 A and reads the voltage at
the base of Q1 in two AC runs of one deck. The first has 0 H in series
with the GNDE return, and ngspice's ``alter`` sets it to 50 pH for the
second. The simulated wT is the change of the real part at the base over
50 pH, with nothing taken off, and the predicted ``wt`` is the same slope
from the equations. On the schematic of ``make netlist`` the bench gave
214.32 ohm and 220.55 ohm, a wT of 124.6 Grad/s.

10.2 Classes
------------

Each row compares in the class of its figure, as the table below gives.

========  ==========================  ======================================  ==========  ===============  ============
Class     Figures                     Measure                                 Agrees      Small mismatch   Gross
========  ==========================  ======================================  ==========  ===============  ============
ratio     fT, wT, Re Zin, noise       the larger figure over the smaller      below 1.19  1.19 to 1.68     1.68 or more
          terms, mu, currents,
          voltages
power     S21, S12, IIP3, P1dB        the ratio of their powers               below 1.19  1.19 to 1.68     1.68 or more
F-1       NF and F                    the ratio of F - 1                      below 1.19  1.19 to 1.68     1.68 or more
/50ohm    Im Zin                      the difference over 50 ohm              below 0.1   0.1 to 0.5       0.5 or more
refl      S11 and S22 at the design   the magnitude of the difference of      below 0.05  0.05 to 0.3      0.3 or more
          frequency                   the complex reflection coefficients
\|refl|   worst S11 over the band     the difference of the magnitudes        below 0.05  0.05 to 0.3      0.3 or more
                                      10^(dB/20)
========  ==========================  ======================================  ==========  ===============  ============

Reflections compare by their difference because a ratio of two deep
reflections is large on a good match. Two reflections of equal magnitude
and opposite phase are a gross mismatch from 0.15 each. A gross mismatch
that is not listed, and a figure that one side lacks, end the command with
status 1.

10.3 Source of the prediction
-----------------------------

The Source column of the table names where each prediction comes from.

==========  ==================================================================
Source      Prediction
==========  ==================================================================
record      a figure of the characterisation record of Q1, fT and VBE
equation    an equation on the device records
stage run   a run of the stage, Zin and S21
bias run    the bias run, the supply current and Ic of Q1
==========  ==================================================================

10.4 Listed misses
------------------

A gross mismatch whose cause lies outside SASHA may be listed in
``sasha/known_mismatches.tcl`` by a line of the form below, with ROW the
name of the row, NETLIST schematic or extracted and MEASURE the measure of
the row on that netlist when it was listed.

::

    miss ROW {NETLIST MEASURE ?NETLIST MEASURE?} CAUSE

A listed row prints as a listed miss with its cause while it is a gross
mismatch and its measure lies within MEASURE/1.19 to MEASURE*1.19. A
listed row that moved out of that band, agrees or is a small mismatch is
an error, whose note gives the listed measure and the factor by which it
moved. ROW must match a row exactly. A listed name that is only the start
of a row, such as vce for vce_q1, covers no row and is an error. The
reader refuses a missing or garbled measure, a measure that is not
positive, a netlist given twice and any command but miss.

``doc/sasha_comparison.rst`` gives the runs, the placing of the noise
sources, the table of the design and the causes of its listed misses.

10.5 Frozen case
----------------

``sasha compare --frozen DIR`` compares a frozen case with no ngspice run.
DIR holds the files below, which ``tests/cases/compare_frozen/freeze.tcl``
writes once and which never follow the design. The predictions are made
afresh by ``::sasha::size::predict`` from the stored runs of Q1 and Q2,
so that an error planted in the equations or in the reading of the record
shows against figures that stay put.

=================  ================================================================
File               Content
=================  ================================================================
``lna.spec``       a frozen copy of the spec
``sizes.tcl``      a frozen copy of the sizes
``typical/op``     ``ngspice.out`` of the op run of Q1 and Q2 at the typical corner
``typical/ac``     ``ngspice.out`` and ``gain.txt`` of the ac run of Q1
``runs.txt``       the netlist of the simulated figures, the figures of the bias run
                   and those of the stage run
``simulated.txt``  the simulated figures as BENCH.NAME = VALUE, a reflection as its
                   real and imaginary parts
``known.tcl``      the listed misses of the case
=================  ================================================================

10.6 Procedures
---------------

The procedures of ``sasha/compare.tcl`` are below.

=====================================================  ================================================
Procedure                                              Result
=====================================================  ================================================
``::sasha::compare::measure CLASS P S``                the measure of a pair in its class
``::sasha::compare::verdict CLASS M``                  agrees, small or gross
``::sasha::compare::read_predicted FILE``              the NAME = VALUE lines of ``predicted.txt``
``::sasha::compare::read_known FILE``                  the listed misses as row, measure by netlist and cause
``::sasha::compare::judge P S FAILED C KNOWN KIND``    the rows with their verdicts
``::sasha::compare::table JUDGED LEFT``                the lines of the table and the failure count
``::sasha::compare::simulate SPEC NETLIST CFG DIR``    the simulated figures and the failed runs
``::sasha::compare::base_slope DIR``                   wT of a zin_base run
``::sasha::compare::netlist_parts FILE``               model and nets of each instance of lna
``::sasha::compare::noise_vectors DIR FREQUENCY``      the onoise vectors of a noise run
``::sasha::compare::noise_terms VECTORS PARTS``        output noise power by term and left-out group
``::sasha::compare::noise_figures SUMS CELSIUS``       the terms, the groups and F
``::sasha::compare::run DIR DECK INIT``                runs DECK with the init lines in the .spiceinit
``::sasha::compare::bench_deck FILE SETTINGS``         a bench deck with the corner and the netlist
``::sasha::compare::post DIR SCRIPT``                  runs a post script on a run folder, as signoff
``::sasha::compare::post_figures FILE NAMES``          the named figures of a post script's output
``::sasha::compare::read_simulated FILE``              the simulated figures of a frozen case
``::sasha::compare::frozen DIR``                       the judged rows and the table of a frozen case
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
