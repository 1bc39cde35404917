===================================
Design review of the front end plan
===================================

1 Scope
=======

This document tracks the faults that the plan's design review found in the
front end plan. Each fault has its failing case with the numbers that showed
it, its severity, the fix or the reason for none, and the test or run in this
repository that covers it. The severity is the one that the plan's design
review gave, high or medium. A covering test or bench that is not in the
repository yet is marked "not built yet", with the part of the work that
brings it. Section 4 holds the cases of a second review of the plan, and
section 5 the faults of the review of the changes made to the plan after
the first SASHA design.

2 Faults of the plan's design review
====================================

The table below holds one row per fault, in the order of the plan's design
review. The sp bench is ``benches/sp.sp`` with ``benches/sp_post.tcl``, run by
``signoff run signoff/lna.toml`` at all five corners. The dc bench is
``benches/dc.sp``, run at all five corners.

.. list-table::
   :header-rows: 1
   :widths: 14 7 31 26 22

   * - Fault
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1.1 Emitter return on the shared ground pin
     - high
     - With one GND pin for emitter, output, decoupling and bias, a reduced
       LNA at typical gave Zin of 14.5 - j6.0 ohm, S11 of -5.1 dB and mu of
       0.48 at 2.24 GHz. A 20 pF decoupling capacitor resonated with 1.25 nH
       of supply wire at 1.0 GHz.
     - Q1 returns through Le to its own pin GNDE with four bond wires. The
       on-chip decoupling carries a series damping resistor.
     - sp bench, rows s11 and stability. ``models/package.lib`` with
       ``tests/package.test``, where GNDE has its own lead of four wires in
       both benches. The Zin comparison is not built yet (SASHA comparison).
   * - 1.2 Factor of 2 in fT hidden
     - high
     - fT entered only the collector noise term, about 1e-4 of a noise factor
       near 1.5, so doubling or halving it moved the predicted NF by less
       than 0.2 percent. Re Zin as a difference over 50 ohm left a halved Le
       on the threshold.
     - The comparison holds each term. fT is held against the unity current
       gain frequency, wT against Rs/Le from the simulated Re Zin, and each
       noise term against the per-source noise of ngspice. Re Zin is
       compared as a ratio and gains as power ratios.
     - fT comparison and the sasha_ft_factor_two fault are not built yet
       (SASHA comparison). The fault is on the pending list.
   * - 1.3 Noise expression of the wrong form
     - high
     - The plan's 1/(2 gm Rs) term of 0.172 holds for a source at the base.
       In the matched stage the collector term gm Rs/2 (w Ct/gm)^2 is 0.043
       at an input Q of 1, and the base shot term through Lb is 0.008 to
       0.025 against the plan's 0.001.
     - The noise factor is written term by term for the matched stage, with
       Cex in Ct, the losses of Lb, Cin and the bond wire, and the noise of
       RB.
     - ``tests/sasha_lna.test`` cases lna-noise-1.1 to 1.5 hold the
       collector and base shot terms at an input Q of 1 and the other terms
       by hand. The noise term comparison against ngspice is not built yet
       (SASHA comparison). sp bench, row nf.
   * - 1.4 Base current of Q1 dropped across RB
     - high
     - The beta at 1.5 mA runs from 301 (hbt_wcs, 85 C) to 2695 (hbt_bcs,
       -40 C). With a diode-connected reference and RB of 2 kohm the
       collector current moved by more than 20 percent and the total reached
       2.14 mA at fast_cold.
     - A resistor Rcomp of N times RB from collector to base of the
       reference equalises the two drops. With a fixed 375 uA reference the
       collector current of Q1 held 1.479 to 1.509 mA over the five corners.
     - Rcomp in ``design/lna/sizes.tcl``, written by SASHA. dc bench,
       ic_q1 and supply_ma. sp bench, row nf at slow_hot. Case lna-bias-1.1
       of ``tests/sasha_lna.test`` holds the compensated current at both
       ends of beta by hand, and lna-bias-1.3 the drop without Rcomp. Case
       lna-bias-1.2 is a listed miss, since the ideal mirror gives 1.4755 mA
       at a beta of 301, 0.24 percent under the review's window.
   * - 1.5 RFIN coupled to the source at DC
     - medium
     - Lb and the bond wire are DC shorts and the 50 ohm port holds the node
       near 0 V, so the base of Q1 sat at 9 to 23 mV and Q1 was off in every
       RF bench. A coupling capacitor added later without its reactance
       moves the match by 44 to 79 MHz.
     - An on-chip MIM Cin in series with RFIN, carried in the ladder and the
       noise equation. Every bench has the same board network at RFIN.
     - dc bench with the RF source network, vbe_q1 and ic_q1. sp bench, row
       s11.
   * - 1.6 Too little capacitance in the spiral model
     - medium
     - For an 8 um TopMetal2 trace an area-only model holds 29 percent of
       Magic's capacitance. That leaves no margin on signoff's half-of-Magic
       check and tunes the tank 0.5 to 1 percent high.
     - Area and perimeter terms with the kit's Magic coefficients for
       TopMetal2 and the TopMetal1 underpass, in the model and the
       extraction.
     - ``models/inductors.lib`` with ``tests/inductor.test``, which holds the
       inductance against modified Wheeler and the capacitance against a
       Magic extraction of the bare spiral cell.
   * - 1.7 Emitter inductance fault diluted by the bond wires
     - high
     - Doubling only the spiral left 0.25 nH of ground wires in place. With
       Cex of 0.7 pF the fault gave S11 of -10.9 dB at typical and -12.6 dB
       at 85 C, and with 0.35 pF it was missed at every corner.
     - The fault doubles the whole emitter inductance, spiral and GNDE wires
       together. SASHA predicts S11 under the fault at every corner.
     - The [[fault]] entry emitter_inductance_doubled of
       ``signoff/lna.toml`` doubles the spiral and halves the GNDE wires.
       SASHA predicts S11 under it at every corner in
       ``design/lna/predicted.txt``, and sign-off catches it on the s11 row
       at fast_cold.
   * - 1.8 Transient noise figure does not repeat
     - medium
     - trnoise does not repeat between runs. A 10 us record gives about 10
       bins across the IF band and a spread of 1.5 dB at one sigma, so a
       figure 2 dB inside the 20 dB limit fails about 5 percent of runs.
     - Noise sources from trrandom with the seed that signoff supplies, or a
       deterministic method, stated beside the figure.
     - Repeatability test of the mixer noise bench is not built yet (mixer).
   * - 1.9 Match sized without pin and pad capacitance
     - high
     - Sized at Cex of 300 fF without the 200 fF of pin and pad, the plan
       gave a 0.07 nH spiral and 11.9 nH off chip, and ngspice gave S11 of
       -2.4 dB. The whole ladder gives 0.81 nH and 7.8 nH with S11 of
       -16.7 dB or better.
     - SASHA solves the whole input ladder from the board side of the pin.
     - Hand ladder in ``doc/lna_sizing.rst``. sp bench, row s11. SASHA
       sizes Le and Lb on the network of the whole block from the board
       side of the pin, with the pin and pad capacitances in it. Cases
       lna-network-2.3 and 3.1 of ``tests/sasha_lna.test`` hold the real
       part and the resonance of a near-ideal stage by hand and the input
       impedance of the pin table with Lb against that of the whole
       network. The review's own ladder of 0.81 nH and 7.8 nH is no case of
       the suite since the network replaced the ladder equations.
   * - 1.10 Supply current failed over mismatch
     - high
     - With a 10 percent area sigma per instance and single instances at
       1.5 mA, 20 seeds gave a mean of 1.89 mA, a sigma of 0.19 mA and a
       maximum of 2.29 mA. Six of 20 samples failed the row.
     - Q1 and the reference are built from several instances, and the bias
       keeps the mean plus 2.6 sigma under 2.0 mA. S21 and NF are budgeted
       at the resulting current.
     - 20-sample run ``signoff sim signoff/lna.toml dc --schematic
       --samples 20``, recorded in ``doc/lna_sizing.rst``. Row
       supply_current_mismatch.
   * - 1.11 Gain and linearity mispredicted
     - high
     - The plan's Gm of wT/(2 w Rs) gave 102 mS against 43.8 mS simulated,
       7 dB of S21 too high. Its IIP3 of about -22 dBm compared with -4.3 dBm
       simulated at typical. A study on these would have raised Cex, and at
       650 fF S21 fell to 13.4 dB.
     - Gm and the third-order term come from the ladder with re, Rp from the
       spiral model, and linearity from a Volterra series. The trade is set
       around S21 at slow_hot.
     - sp bench, row s21. ip3 bench, row iip3, at every corner. Cases
       lna-gain-1.2 and lna-linearity-1.2 to 1.5 of
       ``tests/sasha_lna.test`` hold Gm, S21 and the Volterra IIP3 by hand,
       and ``tests/sasha_linearity.test`` holds the IIP3 against ngspice on
       the network of the LNA. The S21 and IIP3 rows of the comparison.
   * - 1.12 NF fault cannot be caught
     - medium
     - Halving the emitter count of Q1 moved NF by 0.36 to 0.61 dB at the
       five corners, against about 2 dB of margin to 3.5 dB. S21 fell below
       15 dB, so the gain entry catches the same change.
     - None. The design is never weakened to catch a fault. The entry stays
       as an expected miss, with its computed shift in its pending row.
     - The [[fault]] entries emitter_area_halved_gain and
       emitter_area_halved_nf of ``signoff/lna.toml``. Sign-off catches the
       first on the s21 row at fast_hot and misses the second, which stands
       on the pending list with the worst NF under the fault, 1.90 dB in
       sign-off and 1.80 dB in SASHA's prediction, both at slow_hot, from
       the sign-off run of the sizes of commit 9de0888.

3 Observations without a fault
==============================

Q1 works at a VCE of 0.30 to 0.41 V, below the 0.4 to 2.0 V range of the
npn13G2 model card, at the typical and cold corners. S21 at slow_cold was
17.913 dB at a 1.2 V supply and 17.911 dB at 2.0 V, so the small-signal
figures hold, but they rest on the model outside its measured range. The dc
bench prints vce_q1 at every corner, and the datasheet must state the
limitation.

The plan's review reports that one input level of its own two-tone bench ran
in 4.9 s on a schematic of the LNA. This repository holds no two-tone bench
yet, so no time of its own is given here.

4 Cases of a second review
==========================

A second review of the plan was received as an issue. The table below gives
each case with its status after the first cut of the LNA. Case 1 and case 3
held for the plan. Case 2 pointed at a real inconsistency, though its
expected effect on S21 did not appear in this design. Case 4 concerns the
mixer, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 44 10 40

   * - Case
     - Finding
     - Status
     - Handled in
   * - 1
     - Mismatch was held only on supply current. With Q1 as eight instances
       and the reference as two, the current ratio has a sigma of 7.9
       percent, and a sample at -2.6 sigma loses about 1 dB of S21 at
       slow_hot.
     - fixed
     - The project rows s21_mismatch, nf_mismatch, s11_mismatch and
       supply_current_mismatch_corners in ``signoff/lna.toml`` hold every
       one of 20 mismatch samples at each of the five corners to the locked
       limits. ``doc/lna_sizing.rst`` gives the worst samples.
   * - 2
     - The extracted netlist wrote the spiral's oxide capacitance as plain
       terminal capacitors with shunt=0 and lost the substrate resistance in
       series. 88 fF at each end of a 2 mm trace over 500 ohm of substrate
       resistance loads the tank with about 1.6 kohm, taking 500 ohm to
       380 ohm, below the 420 ohm that S21 needs.
     - fixed
     - ``layout/extract_netlist.tcl`` returns each spiral wiring capacitor to
       GND through the substrate resistance of one spiral end, computed by
       ``models/spiral.tcl`` with the formula of ``models/inductors.lib``.
       ``tests/inductor.test`` holds the spiral's Q at 2.44 GHz equal in the
       model and the extracted form, and ``tests/extract.test`` holds the
       written resistance to the model's spiral_substrate. The substrate
       resistance now follows a ring of the turns on a half-space, held by
       hand in ``tests/inductor.test``. It is 1.6 kohm per end for Ld and
       2.4 kohm for Le, 4.7 and 2.7 times the reactance of their oxide
       capacitance at each end, so the substrate branch adds little loss. In a scratch run at typical the plain
       capacitors loaded the tank with their whole capacitance and detuned
       it, so S21 fell instead of rising.
   * - 3
     - The series resistance of the spiral had no temperature dependence,
       though the binding corner is slow_hot. The metal rises by about 0.39
       percent per kelvin, 22 percent over 58 K.
     - fixed
     - ``models/inductors.lib`` gives the metal resistivity its temperature
       coefficient in the DC and skin terms. ``tests/inductor.test`` holds a
       hand calculation at 85 C.
   * - 4
     - Nothing set the DC level of the mixer's RF input once the LNA drives
       it through Cout. A mixer bench with a DC-coupled source would pass
       while the front end fails.
     - not built yet
     - The mixer's pending row carries the rule. The mixer holds its own
       input bias resistor and bias pin, and every mixer bench couples its
       source through a capacitor.

5 Faults of the review of the changes after the first SASHA design
==================================================================

The plan was changed after commit 47ecb9a, and one reviewer worked cases
through the changes. The table below holds one row per fault of that
review, in its order. The frozen case is ``tests/cases/compare_frozen``
with its cases in section 9 of ``tests/sasha_compare.test``. The
comparison rows are those of ``sasha compare`` at the typical corner,
whose tables ``doc/sasha_comparison.rst`` gives.

.. list-table::
   :header-rows: 1
   :widths: 14 7 31 26 22

   * - Fault
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 3.1 Collector noise term without its capacitance
     - high
     - With gm of 34.3 mS, Cpi and Cex of 137 fF, Cmu of 60 fF and an
       ideal matched ladder, the exact collector term of F - 1 is 0.00662.
       Ct without Cmu gives 0.00322, and Ct taken from the slope wT gives
       0.01366, each 2.06 times off.
     - The noise of each source is taken through the whole network of
       ``sasha/lna.tcl``, with ``q1_cmu`` to the collector node of Q1, so
       the collector term holds Cmu with its Miller part. ``predicted.txt``
       gives ct, Cpi + Cex + Cmu times the Miller factor, beside it. The
       slope wT sets Le alone.
     - The noise_collector_shot row of the comparison on both netlists, and
       case sasha_compare-9.3, where a doubled Cmu of the record fails the
       frozen case. Case lna-noise-1.1 of ``tests/sasha_lna.test`` holds
       the term at an input Q of 1 by hand.
   * - 3.2 The wT row held a slope against a secant
     - high
     - The prediction became dRe Zin/dLe, 120 Grad/s, while the simulated
       figure stayed Rs over Le. With four 1 nH GNDE wires the spiral is at
       most 0.17 nH, so Rs over the spiral is at least 300 Grad/s, a ratio
       of 2.5 on a correct design.
     - The simulated wT is the change of Re Zin at the base when 50 pH is
       added in series with GNDE, from two AC runs of
       ``benches/zin_base.sp``, over 50 pH. The predicted wT is the same
       change in the network of the equations.
     - The wt row of the comparison on both netlists. Case
       sasha_compare-9.2, where a doubled wT in the equations fails the
       frozen case on its wT row, and cases sasha_compare-8.1 and 8.2 on
       the arithmetic of the bench.
   * - 3.3 S11 as a power ratio misjudged a good match and an Im Zin error
     - high
     - A prediction of 50 + j0 ohm against a simulated 59 + j24 ohm agreed
       on Re Zin (1.18) and passed Im Zin under the old gross limit, with
       S11 at -12.8 dB against a prediction below -30 dB. The other way,
       48.4 ohm against 50 ohm is -35.7 against -40 dB of S11, a power
       ratio of 2.7, gross on a good match.
     - S11 and S22 are compared as the magnitude of the difference of the
       reflection coefficients, agreeing below 0.05 and gross from 0.3. Im
       Zin is small from 0.1 of 50 ohm.
     - Cases sasha_compare-1.7 and 1.9 to 1.11 at each class edge, and the
       s11, s11_band and s22 rows of the comparison.
   * - 3.4 A ratio band cannot tell a redesign from a new error
     - medium
     - A row listed at 1.80 for a cause outside SASHA moves to 2.20 when
       the design study moves the bias, 1.22 times the listed value, and
       CI fails with SASHA unchanged. Listing it again would also list any
       error that came in the same change.
     - Each listed miss carries its measure, and the comparison fails when
       the measure leaves 1/1.19 to 1.19 times it. The frozen case holds a
       spec, stored runs and simulated figures that never follow the
       design, and the planted wT, Cmu and fT patches must fail there.
     - Cases sasha_compare-3.11 and 3.12 on the band and on exact names,
       and sasha_compare-9.1 to 9.4 on the frozen case.
   * - 3.5 The CI budget had no room for the mixer
     - high
     - .ci/run took 48 minutes on two cores on commit 47ecb9a, 12 of them
       for the spec rows and 13 for the faults. Four mixer transient rows
       at five corners and 30 feedthrough seeds add about 90 runs of about
       12 s, or 9 minutes on two cores, before the mixer's noise bench.
     - No check simulates again what signoff has simulated. The wiring
       check and the comparison take signoff's figures from its
       report.json, CACE runs at typical in CI, and .ci/run prints the time
       of each stage.
     - Not built yet. The change of the checks is the work of the issue on
       checks that can fail and the CI budget. This work adds one AC run of
       the zin_base bench to the comparison and no sign-off run.
