v {xschem version=3.4.7 file_version=1.2
* Written by sasha/bin/sasha datasheet from benches/dc.sp. Do not edit.
}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=bench only_toplevel=false value="
* Template of benches/dc.sp for CACE, written by sasha/bin/sasha datasheet. Do not edit.
.include CACE\{root\}/cace/corners/CACE\{corner\}.spice
.option seed=CACE\{seed\}
.param vdd=CACE\{vdd\}
.include CACE\{root\}/models/inductors.lib
.include CACE\{root\}/models/package.lib
.include CACE\{root\}/design/lna/board.spice
.include CACE\{DUT_path\}
* ============================================================================
* dc.sp    operating point of the LNA on its board
* ============================================================================
*
* The 50 ohm ports stay on, since they set the DC level at RFIN as in the
* RF benches. Currents are printed in mA and voltages in V.
*
* ic_q1 is the DC current of the GNDE return, which carries the emitter
* current of Q1 alone. It exceeds the collector current by the base current,
* under 0.4 percent at a beta above 300. Device probes such as
* @q.xlna.xq1_1.qnpn13g2[ic] would give the collector current exactly, but
* the extracted netlist renumbers its devices and such a probe stops the run.

.include CACE\{root\}/benches/board_network.inc

vport1  rf_source    0  dc 0 ac 1 portnum 1 z0 50
vport2  rfout_board  0  dc 0 ac 1 portnum 2 z0 50

xlna  rfin_die rfout_die vcc_die gnde_die gnd_die iref_die  lna

.control
set numdgt=10
op
let supply_ma = -i(vsupply) * 1e3
let ic_q1     = i(vreturn_gnde) * 1e3
let vbe_q1    = v(xlna.base) - v(xlna.emit)
let vce_q1    = v(xlna.mid) - v(xlna.emit)
print supply_ma ic_q1 vbe_q1 vce_q1
set wr_singlescale
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data supply_ma ic_q1 vbe_q1 vce_q1
.endc


"}
