* board.spice    off-chip parts and instance counts of the LNA
* Written by SASHA, sasha/bin/sasha size, from spec/lna.spec. Do not edit.

.param lb         = 8.9e-9
.param lb_q       = 40
.param lb_srf     = 6e9
.param q1_count   = 8
.param q2_count   = 2
.param qr_count   = 2
