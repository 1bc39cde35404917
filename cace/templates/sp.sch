v {xschem version=3.4.7 file_version=1.2
* Written by sasha/bin/sasha datasheet from benches/sp.sp. Do not edit.
}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=bench only_toplevel=false value="
* Template of benches/sp.sp for CACE, written by sasha/bin/sasha datasheet. Do not edit.
.include CACE\{root\}/cace/corners/CACE\{corner\}.spice
.option seed=CACE\{seed\}
.param vdd=CACE\{vdd\}
.include CACE\{root\}/models/inductors.lib
.include CACE\{root\}/models/package.lib
.include CACE\{root\}/design/lna/board.spice
.include CACE\{DUT_path\}
* ============================================================================
* sp.sp    S-parameters and noise figure of the LNA on its board
* ============================================================================
*
* Port 1 drives rf_source, the board side of Lb, and port 2 takes RFOUT
* through its lead. benches/sp_post.tcl reads the two sweeps and prints
* the figures.

.include CACE\{root\}/benches/board_network.inc

vport1  rf_source    0  dc 0 ac 1 portnum 1 z0 50
vport2  rfout_board  0  dc 0 ac 1 portnum 2 z0 50

xlna  rfin_die rfout_die vcc_die gnde_die gnd_die iref_die  lna

.control
set numdgt=10
set wr_singlescale
set wr_vecnames

* Range, 0.1 to 10 GHz in 10 MHz steps
sp lin 991 0.1G 10G 1
wrdata sp_range.data S_1_1 S_2_1 S_1_2 S_2_2 NF

* Band, 2.4 to 2.4835 GHz in 0.5 MHz steps
sp lin 168 2.4G 2.4835G 1
wrdata sp_band.data S_1_1 S_2_1 S_1_2 S_2_2 NF
set wr_singlescale
let cace_done = 1
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data cace_done
.endc


"}
