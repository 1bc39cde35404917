* ============================================================================
* board_network.inc    board and package around the LNA, shared by benches
* ============================================================================
*
* Nodes named *_board are on the board, *_die at the pads of the block.
* The ports stay in each deck, so that a deck may load rf_source and
* rfout_board with other terminations.

* ----------------------------------------------------------------------------
* Input, port side of Lb to RFIN
* ----------------------------------------------------------------------------

xlb          rf_source    rfin_board   smd_inductor  l={lb} q={lb_q} srf={lb_srf}
xlead_rfin   rfin_board   rfin_die     lead

* ----------------------------------------------------------------------------
* Output, RFOUT to the load port
* ----------------------------------------------------------------------------

xlead_rfout  rfout_board  rfout_die    lead

* ----------------------------------------------------------------------------
* Supply and returns
* ----------------------------------------------------------------------------

vsupply      vcc_board    0            dc {vdd}
xlead_vcc    vcc_board    vcc_die      lead
xlead_gnd    0            gnd_die      lead
* A 0 V source carries the GNDE return so that the dc bench can read the
* emitter current of Q1, the only DC current on that pin.
vreturn_gnde gnde_board   0            dc 0
xlead_gnde   gnde_board   gnde_die     lead          n=4

* ----------------------------------------------------------------------------
* Bias reference
* ----------------------------------------------------------------------------

* The reference source hangs on the supply node, so the current of vsupply
* is all the DC current into the block, IREF included.
iref         vcc_board    iref_board   dc 20u
xlead_iref   iref_board   iref_die     lead
