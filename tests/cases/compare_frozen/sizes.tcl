# Written by tests/cases/compare_frozen/freeze.tcl, a frozen copy of design/lna/sizes.tcl
# ============================================================================
# sizes.tcl    LNA sizes written by SASHA from spec/lna.spec
# ============================================================================
#
# Written by sasha/bin/sasha size from spec/lna.spec. Do not edit, but change
# the spec file and run SASHA again. Read by sasha/schematic.tcl and
# layout/lna.tcl. Lengths are in metres, inductances in henries, currents
# in amperes and frequencies in hertz. predicted.txt beside this file
# gives what SASHA predicts for these sizes.

# ----------------------------------------------------------------------------
# Input device and its reference
# ----------------------------------------------------------------------------

set lna(q1_count)  8            ;# npn13G2 instances in parallel
set lna(q1_nx)     2            ;# emitters per instance
set lna(qr_count)  2            ;# reference instances
set lna(qr_nx)     1
set lna(q2_count)  2            ;# cascode instances
set lna(q2_nx)     2
set lna(ic_q1)     1.4e-3       ;# design collector current of Q1

# ----------------------------------------------------------------------------
# Input network
# ----------------------------------------------------------------------------

set lna(cin_w)     25.77e-6     ;# Cin, cap_cmim of 1 pF
set lna(cin_l)     25.77e-6
set lna(cex_w)     9.5e-6       ;# Cex, cap_cmim of 136.9 fF, base to emitter of Q1
set lna(cex_l)     9.5e-6
set lna(le_w)      12e-6        ;# Le, inductor2 of 1.386 nH to GNDE
set lna(le_s)      2.1e-6
set lna(le_d)      158.71e-6
set lna(le_nr)     2

# ----------------------------------------------------------------------------
# Output network
# ----------------------------------------------------------------------------

set lna(ld_w)      12e-6        ;# Ld, inductor2 of 7.246 nH from VCC to the tank
set lna(ld_s)      2.1e-6
set lna(ld_d)      220e-6
set lna(ld_nr)     4
set lna(cd_w)      2.4e-6       ;# Cd, cap_cmim of 9.024 fF, tank to GND
set lna(cd_l)      2.4e-6
set lna(cout_w)    15.84e-6     ;# Cout, cap_cmim of 378.9 fF, tank to RFOUT
set lna(cout_l)    15.84e-6
set lna(rout_w)    0.5e-6       ;# Rout, rppd of 998.2 ohm, RFOUT to GND
set lna(rout_l)    1.69e-6

# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------

set lna(rb_w)      0.5e-6       ;# RB, rppd of 5.101 kohm, reference to the base of Q1
set lna(rb_l)      9.77e-6
set lna(rcomp_w)   0.5e-6       ;# Rcomp, rppd of 40.81 kohm, collector to base of the reference
set lna(rcomp_l)   80.09e-6
set lna(cref_w)    19.95e-6     ;# Cref, cap_cmim of 600.2 fF, reference collector to GND
set lna(cref_l)    19.95e-6
set lna(mn_w)      2e-6         ;# NMOS mirror, IREF diode and its copy
set lna(mn_l)      1e-6
set lna(mn_ng)     1
set lna(mp_w)      4e-6         ;# PMOS mirror unit
set lna(mp_l)      1e-6
set lna(mp_ng)     1
set lna(mp_ratio)  10           ;# PMOS output units per diode unit

# ----------------------------------------------------------------------------
# Cascode base and supply decoupling
# ----------------------------------------------------------------------------

set lna(rcas_w)    0.5e-6       ;# Rcas, rppd of 2.202 kohm, base of Q2 to VCC
set lna(rcas_l)    4.06e-6
set lna(ccas_w)    19.95e-6     ;# Ccas, cap_cmim of 600.2 fF, base of Q2 to its damping resistor
set lna(ccas_l)    19.95e-6
set lna(rcasd_w)   2e-6         ;# Rcasd, rppd of 299.9 ohm
set lna(rcasd_l)   2.05e-6
set lna(cdec_w)    39.95e-6     ;# Cdec, cap_cmim of 2.4 pF, VCC to its damping resistor
set lna(cdec_l)    39.95e-6
set lna(rdec_w)    4e-6         ;# Rdec, rppd of 149.7 ohm
set lna(rdec_l)    2.04e-6

# ----------------------------------------------------------------------------
# Off-chip input network
# ----------------------------------------------------------------------------

set lna(lb)        8.9e-9       ;# base inductor on the board
set lna(lb_q)      40           ;# its quality factor at 2.44 GHz
set lna(lb_srf)    6e9          ;# its self-resonant frequency
