# ============================================================================
# schematic_sizes.tcl    fixed sizes for the schematic writer's tests
# ============================================================================
#
# Every key carries its own value, so that a size written to the wrong
# device or pin shows in tests/cases/schematic_devices.spice.

set lna(q1_count)     6
set lna(q1_nx)        3
set lna(qr_count)     3
set lna(qr_nx)        2
set lna(q2_count)     5
set lna(q2_nx)        4
set lna(ic_q1)        1.2e-3

set lna(cin_w)        31e-6
set lna(cin_l)        29e-6
set lna(cex_w)        13e-6
set lna(cex_l)        12e-6
set lna(le_w)         7e-6
set lna(le_s)         2.2e-6
set lna(le_d)         70e-6
set lna(le_nr)        2

set lna(ld_w)         9e-6
set lna(ld_s)         2.3e-6
set lna(ld_d)         140e-6
set lna(ld_nr)        3
set lna(cd_w)         21e-6
set lna(cd_l)         19e-6
set lna(cout_w)       17e-6
set lna(cout_l)       15e-6
set lna(rout_w)       0.55e-6
set lna(rout_l)       4.5e-6

set lna(rb_w)         0.6e-6
set lna(rb_l)         11e-6
set lna(rcomp_w)      0.7e-6
set lna(rcomp_l)      66e-6
set lna(cref_w)       22e-6
set lna(cref_l)       18e-6
set lna(mn_w)         2.5e-6
set lna(mn_l)         1.1e-6
set lna(mn_ng)        2
set lna(mp_w)         4.5e-6
set lna(mp_l)         1.2e-6
set lna(mp_ng)        3
set lna(mp_ratio)     7

set lna(rcas_w)       0.8e-6
set lna(rcas_l)       5e-6
set lna(ccas_w)       23e-6
set lna(ccas_l)       24e-6
set lna(rcasd_w)      2.5e-6
set lna(rcasd_l)      3e-6
set lna(cdec_w)       41e-6
set lna(cdec_l)       39e-6
set lna(rdec_w)       4.5e-6
set lna(rdec_l)       2.5e-6

set lna(lb)           6.8e-9
set lna(lb_q)         35
set lna(lb_srf)       5.5e9
