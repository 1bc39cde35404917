* schematic_devices.spice    device lines expected from schematic_sizes.tcl
*
* Written from the device list of the LNA interface, one line for each
* instance. The test compares it with the xschem netlist, in any order.
XCin RFIN base cap_cmim w=31e-6 l=29e-6 m=1
XCex base emit cap_cmim w=13e-6 l=12e-6 m=1
XLe emit GNDE GND inductor2 w=7e-6 s=2.2e-6 d=70e-6 nr_r=2 m=1
Xq1_1 mid base emit GND npn13G2 Nx=3
Xq1_2 mid base emit GND npn13G2 Nx=3
Xq1_3 mid base emit GND npn13G2 Nx=3
Xq1_4 mid base emit GND npn13G2 Nx=3
Xq1_5 mid base emit GND npn13G2 Nx=3
Xq1_6 mid base emit GND npn13G2 Nx=3
Xq2_1 tank cbase mid GND npn13G2 Nx=4
Xq2_2 tank cbase mid GND npn13G2 Nx=4
Xq2_3 tank cbase mid GND npn13G2 Nx=4
Xq2_4 tank cbase mid GND npn13G2 Nx=4
Xq2_5 tank cbase mid GND npn13G2 Nx=4
XLd VCC tank GND inductor2 w=9e-6 s=2.3e-6 d=140e-6 nr_r=3 m=1
XCd tank GND cap_cmim w=21e-6 l=19e-6 m=1
XCout tank RFOUT cap_cmim w=17e-6 l=15e-6 m=1
XRout RFOUT GND GND rppd w=0.55e-6 l=4.5e-6 m=1 b=0
XRB refc base GND rppd w=0.6e-6 l=11e-6 m=1 b=0
XRcomp refc refb GND rppd w=0.7e-6 l=66e-6 m=1 b=0
Xqr_1 refc refb GND GND npn13G2 Nx=2
Xqr_2 refc refb GND GND npn13G2 Nx=2
Xqr_3 refc refb GND GND npn13G2 Nx=2
XCref refc GND cap_cmim w=22e-6 l=18e-6 m=1
XMN1 IREF IREF GND GND sg13_lv_nmos w=2.5e-6 l=1.1e-6 ng=2 m=1
XMN2 pgate IREF GND GND sg13_lv_nmos w=2.5e-6 l=1.1e-6 ng=2 m=1
XMP1 pgate pgate VCC VCC sg13_lv_pmos w=4.5e-6 l=1.2e-6 ng=3 m=1
XMP2 refc pgate VCC VCC sg13_lv_pmos w=4.5e-6 l=1.2e-6 ng=3 m=7
XRcas VCC cbase GND rppd w=0.8e-6 l=5e-6 m=1 b=0
XCcas cbase cdamp cap_cmim w=23e-6 l=24e-6 m=1
XRcasd cdamp GND GND rppd w=2.5e-6 l=3e-6 m=1 b=0
XCdec VCC ddamp cap_cmim w=41e-6 l=39e-6 m=1
XRdec ddamp GND GND rppd w=4.5e-6 l=2.5e-6 m=1 b=0
