SASHA LNA noise bench
* ============================================================================
* noise.sp    output noise of the LNA at 2.44 GHz, source by source
* ============================================================================
*
* A 50 ohm resistor and an AC source drive rf_source, the board side of Lb,
* and a 50 ohm resistor loads RFOUT through its lead, as the ports of the sp
* bench do. The last argument of noise asks ngspice for the contribution of
* every device and of each of its noise generators, which print all lists
* as onoise_DEVICE and onoise_DEVICE_GENERATOR in V/sqrt(Hz) at the output.
* sasha/compare.tcl reads them and sorts them into the terms of the noise
* equation of sasha/lna.tcl.

.include board_network.inc

vsource  source       0          dc 0 ac 1
rsource  source       rf_source  50
rload    rfout_board  0          50

xlna  rfin_die rfout_die vcc_die gnde_die gnd_die iref_die  lna

.control
set numdgt=10
noise v(rfout_board) vsource lin 1 2.44G 2.44G 1
setplot noise1
print all
.endc

.end
