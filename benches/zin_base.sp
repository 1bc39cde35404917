SASHA LNA zin_base bench
* ============================================================================
* zin_base.sp    impedance into the base of Q1 at 2.44 GHz
* ============================================================================
*
* An AC current source of 1 A drives the RFIN pin of the block and nothing
* else, so that all of its current passes Cin into the base node. The pin
* node rfin_pin lies inside the pad capacitance of the lead model, which
* stays with the board side and is not part of these figures.
*
*   zbase   v(xlna.base), Q1 with Cex, Le and the GNDE wires, and RB to
*           the reference collector in parallel
*   zrfin   v(rfin_pin), the same with Cin in series
*   zadded  v(xlna.base) with ladded at 50 pH
*
* ladded lies in series with the GNDE return, between the GNDE pin of the
* block and the GNDE lead. It is 0 in the first AC run, which leaves the
* block as the other benches see it, and altered to 50 pH for the second.
* sasha compare takes the change of Re zbase over 50 pH as wT of the
* stage. plain_l and added_l print the inductance that ngspice held in
* each run.
*
* The board's input side hangs off port 1 unconnected to the block, and
* both ports are plain 50 ohm resistors, which load the board as the
* sp bench's ports do but carry no stimulus. 1 Gohm gives the pin its DC
* level and is 3e-7 of the impedance that it shunts.

.include board_network.inc

rport1   rf_source    0           50
rport2   rfout_board  0           50
iprobe   0            rfin_pin    dc 0 ac 1
rhold    rfin_pin     0           1g
ladded   gnde_block   gnde_die    0

xlna  rfin_pin rfout_die vcc_die gnde_block gnd_die iref_die  lna

.control
set numdgt=10

* Block as the other benches see it
ac lin 1 2.44G 2.44G
let plain_l  = @ladded[inductance]
let zbase_re = real(v(xlna.base))
let zbase_im = imag(v(xlna.base))
let zrfin_re = real(v(rfin_pin))
let zrfin_im = imag(v(rfin_pin))
print plain_l zbase_re zbase_im zrfin_re zrfin_im

* 50 pH added to the GNDE return
alter ladded 50p
ac lin 1 2.44G 2.44G
let added_l   = @ladded[inductance]
let zadded_re = real(v(xlna.base))
let zadded_im = imag(v(xlna.base))
print added_l zadded_re zadded_im
.endc

.end
