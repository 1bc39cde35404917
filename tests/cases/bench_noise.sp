bench_noise.sp
* ============================================================================
* bench_noise.sp    .noise run of the sp bench network at 2.44 GHz
* ============================================================================
*
* The same board network as benches/sp.sp, with port 1 as a source behind
* a noisy 50 ohm resistor and port 2 as a noiseless 50 ohm load, so that
* the output noise is that of the two-port and its source. The noise factor
* is the input-referred noise over the noise of 50 ohm at the circuit's
* temperature, the reference that ngspice's sp analysis uses as well. The
* deck is run at 27 C.

.include ../../benches/board_network.inc

vsource  source_open  0            dc 0 ac 1
rsource  source_open  rf_source    50
rload    rfout_board  0            50 noisy=0

xlna  rfin_die rfout_die vcc_die gnde_die gnd_die iref_die  lna

.control
set numdgt=10
noise v(rfout_board) vsource lin 1 2.44G 2.44G
setplot noise1
let kelvin = 27 + 273.15
let nf_circuit_db = 10 * log10(inoise_spectrum^2 / (4 * 1.38064852e-23 * kelvin * 50))
print nf_circuit_db
.endc

.end
