SASHA LNA p1db bench
* ============================================================================
* p1db.sp    input 1 dB compression point of the LNA on its board
* ============================================================================
*
* One tone at 2.44 GHz drives rf_source, the board side of Lb, through the
* 50 ohm source resistance, and a 50 ohm load takes RFOUT through its lead.
* Each input step runs its own transient from the operating point.
* benches/p1db_post.tcl takes a DFT of each record at 2.44 GHz and prints
* p1db_dbm, vce_q2_peak and gain_db.
*
* The input power is the available power of the 50 ohm source,
* A^2 / (8 * 50 ohm) for an EMF amplitude A, and the post script reads it
* from the source record. The compression is referred to the gain of the
* lowest step, and the post script interpolates between the two steps on
* either side of 1 dB. gain_db is the transducer gain of the lowest step.
*
* The steps are 1 dB apart from -28 dBm, the limit of the p1db row, to
* -14 dBm, about 4 dB above the highest compression point over the corners
* of the extracted netlist, so that the interpolation spans 1 dB wherever
* the point falls. The steps
* at -40 and -36 dBm give the small-signal gain, and the post script fails
* when their gains differ by more than 0.1 dB.
*
* Q2 has its collector on tank and its emitter on mid, both labelled in the
* top cell of the layout, so that vce_q2_peak is the largest value of
* v(xlna.tank) - v(xlna.mid) over the 20 periods of the largest step.
*
* The figures are taken over 20 periods of 2.44 GHz that start after 61
* periods, 25 ns, in which the tank and the bias settle. The maximum step
* is 1/820 of the 20 periods, 10 ps, and the record holds the simulator's
* own points from two steps before them to two steps after them. The post
* script resamples them onto an even grid for the DFT. On the extracted
* netlist at the typical corner, halving the maximum step moved the point
* by 0.05 dB, and doubling it by 0.16 dB.

.include board_network.inc

.param tone_emf = 0

rsource  rf_source    source_emf  50
vtone    source_emf   0           dc 0 sin(0 {tone_emf} 2.44g)
rload    rfout_board  0           50

xlna  rfin_die rfout_die vcc_die gnde_die gnd_die iref_die  lna

.control
set numdgt=10
set wr_singlescale
set wr_vecnames

* Input steps in dBm of available power
set steps = ( -40 -36 -28 -27 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 )

* Time plan, counted in periods and points
let tone_period    = 1 / 2.44g
let record_periods = 20
let points         = 820
let settle_periods = 61
let step  = record_periods * tone_period / points
let start = settle_periods * tone_period - 2 * step
let stop  = (settle_periods + record_periods) * tone_period + 2 * step

set index = 0
foreach level $steps
  let emf = 10^(($level - 3.9794000867) / 20)
  alterparam tone_emf = $&emf
  reset
  tran $&step $&stop $&start $&step
  let next = $index + 1
  set index = "$&next"
  wrdata p1db_step_{$index}.data v(source_emf) v(rfout_board) v(xlna.tank) v(xlna.mid)
end
.endc

.end
