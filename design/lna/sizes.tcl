# ============================================================================
# sizes.tcl    hand sizing of the 2.44 GHz cascode LNA
# ============================================================================
#
# Read by the schematic writer and the layout script. Lengths are in metres,
# capacitances in farads, resistances in ohms and currents in amperes.
# doc/lna_sizing.rst gives the hand calculation behind each value.

# ----------------------------------------------------------------------------
# Input device and its reference
# ----------------------------------------------------------------------------

set lna(q1_count)     8          ;# npn13G2 instances in parallel
set lna(q1_nx)        2          ;# emitters per instance
set lna(qr_count)     2          ;# reference instances
set lna(qr_nx)        1
set lna(q2_count)     2          ;# cascode instances
set lna(q2_nx)        2
set lna(ic_q1)        1.4e-3     ;# design collector current of Q1

# ----------------------------------------------------------------------------
# Input network
# ----------------------------------------------------------------------------

set lna(cin_w)        25.82e-6   ;# Cin, cap_cmim
set lna(cin_l)        25.82e-6
set lna(cex_w)        9.5e-6     ;# Cex, base to emitter of Q1
set lna(cex_l)        9.5e-6
set lna(le_w)         12e-6      ;# Le, inductor2 to GNDE
set lna(le_s)         2.1e-6
set lna(le_d)         170e-6
set lna(le_nr)        2

# ----------------------------------------------------------------------------
# Output network
# ----------------------------------------------------------------------------

set lna(ld_w)         12e-6      ;# Ld, inductor2 from VCC to the tank
set lna(ld_s)         2.1e-6
set lna(ld_d)         220e-6
set lna(ld_nr)        4
set lna(cd_w)         3e-6       ;# Cd, tank to GND
set lna(cd_l)         3e-6
set lna(cout_w)       17e-6      ;# Cout, tank to RFOUT
set lna(cout_l)       17e-6
set lna(rout_w)       0.5e-6     ;# Rout, RFOUT to GND, rppd
set lna(rout_l)       1.65e-6

# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------

set lna(rb_w)         0.5e-6     ;# RB, reference to the base of Q1, rppd
set lna(rb_l)         9.62e-6
set lna(rcomp_w)      0.5e-6     ;# N times RB, collector to base of the reference
set lna(rcomp_l)      76.92e-6
set lna(cref_w)       20e-6      ;# decoupling of the reference collector
set lna(cref_l)       20e-6
set lna(mn_w)         2e-6       ;# NMOS mirror, IREF diode and its copy
set lna(mn_l)         1e-6
set lna(mn_ng)        1
set lna(mp_w)         4e-6       ;# PMOS mirror unit
set lna(mp_l)         1e-6
set lna(mp_ng)        1
set lna(mp_ratio)     10         ;# PMOS output units per diode unit

# ----------------------------------------------------------------------------
# Cascode base and supply decoupling
# ----------------------------------------------------------------------------

set lna(rcas_w)       0.5e-6     ;# base of Q2 to VCC, rppd
set lna(rcas_l)       4e-6
set lna(ccas_w)       20e-6      ;# base of Q2 to GND, with its damping resistor
set lna(ccas_l)       20e-6
set lna(rcasd_w)      2e-6
set lna(rcasd_l)      2e-6
set lna(cdec_w)       40e-6      ;# VCC to GND, with its damping resistor
set lna(cdec_l)       40e-6
set lna(rdec_w)       4e-6
set lna(rdec_l)       2e-6

# ----------------------------------------------------------------------------
# Off-chip input network
# ----------------------------------------------------------------------------

set lna(lb)           8.82e-9    ;# base inductor on the board
set lna(lb_q)         40         ;# its quality factor at 2.44 GHz
set lna(lb_srf)       6e9        ;# its self-resonant frequency
