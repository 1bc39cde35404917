SASHA LNA ip3 bench
* ============================================================================
* ip3.sp    two-tone third-order intercept of the LNA on its board
* ============================================================================
*
* Two tones of equal level at 2.435 and 2.445 GHz drive rf_source, the
* board side of Lb, through the 50 ohm source resistance, and a 50 ohm
* load takes RFOUT through its lead. Each of three input levels runs its
* own transient from the operating point. benches/ip3_post.tcl takes a DFT
* of each record at both tones and at both third-order products, 2.425
* and 2.455 GHz, and prints iip3_dbm, slope_fund and slope_im3.
*
* The input power of a tone is the available power of the 50 ohm source,
* A^2 / (8 * 50 ohm) for an EMF amplitude A, so 10 log10(2.5) = 3.9794 dB
* separates dBm from dB referred to 1 V. The IIP3 is referred to that
* available power of one tone at the board side of Lb. The post script reads
* the level of each tone from the source record, not from this deck.
*
* Each product is referred to the tone beside it at the output, 2.425 GHz
* to 2.435 GHz and 2.455 GHz to 2.445 GHz. The post script prints the lesser
* of the two intercepts, because the row is a lower bound and the two
* intercepts of the extracted LNA lay 0.2 to 0.9 dB apart over the corners.
*
* All four frequencies are multiples of 5 MHz, so one common period is
* 200 ns. The common period starts after one period of the 10 MHz tone
* spacing, in which the bias network settles. The maximum step is 1/20000
* of the common period, 10 ps, and the record holds the simulator's own
* points from two steps before the common period to two steps after it.
* The post script resamples them onto an even grid and takes the DFT over
* exactly one common period. On the extracted netlist at the typical
* corner, halving the maximum step moved the IIP3 by 0.03 dB. With twice
* the step the upper product's slope came out 2.68 at the slow_cold corner
* and the run failed. A hand-built copy of
* this deck run with reltol=1e-6 in place of the default 1e-3 gave each
* level an intercept 0.13 to 0.16 dB higher, so the default errs low.

.include board_network.inc

.param tone_emf = 0

rsource     rf_source    source_emf  50
vtone_low   source_emf   tone_sum    dc 0 sin(0 {tone_emf} 2.435g)
vtone_high  tone_sum     0           dc 0 sin(0 {tone_emf} 2.445g)
rload       rfout_board  0           50

xlna  rfin_die rfout_die vcc_die gnde_die gnd_die iref_die  lna

.control
set numdgt=10
set wr_singlescale
set wr_vecnames

* Input levels in dBm of available power per tone
set levels = ( -40 -35 -30 )

* Time plan, counted in periods and points
let common_period  = 200n
let spacing_period = 100n
let points         = 20000
let settle_periods = 1
let step  = common_period / points
let start = settle_periods * spacing_period - 2 * step
let stop  = settle_periods * spacing_period + common_period + 2 * step

set index = 0
foreach level $levels
  let emf = 10^(($level - 3.9794000867) / 20)
  alterparam tone_emf = $&emf
  reset
  tran $&step $&stop $&start $&step
  let next = $index + 1
  set index = "$&next"
  wrdata ip3_level_{$index}.data v(source_emf) v(rfout_board)
end
.endc

.end
