* lna_first_cut_board.spice    board parameters of the first-cut LNA
* design/lna/board.spice of commit 2073320, for tests/benches.test.

.param lb         = 8.55e-9
.param lb_q       = 40
.param lb_srf     = 6e9
.param q1_count   = 8
.param q2_count   = 2
.param qr_count   = 2
