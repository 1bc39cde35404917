* lna_first_cut.spice    first-cut schematic netlist of the LNA
* Netlisted by sasha/bin/netlist_schematic from design/lna/lna.sch of commit 2073320,
* the hand-sized first cut of doc/lna_sizing.rst, for tests/benches.test.
.subckt lna RFIN RFOUT VCC GNDE GND IREF
XLd VCC tank GND inductor2 w=12e-6 s=2.1e-6 d=220e-6 nr_r=4 m=1
XCd tank GND cap_cmim w=3e-6 l=3e-6 m=1
XCout tank RFOUT cap_cmim w=17e-6 l=17e-6 m=1
XRout RFOUT GND GND rppd w=0.5e-6 l=1.65e-6 m=1 b=0
XRcas VCC cbase GND rppd w=0.5e-6 l=4e-6 m=1 b=0
XCcas cbase cdamp cap_cmim w=20e-6 l=20e-6 m=1
XRcasd cdamp GND GND rppd w=2e-6 l=2e-6 m=1 b=0
XCdec VCC ddamp cap_cmim w=40e-6 l=40e-6 m=1
XRdec ddamp GND GND rppd w=4e-6 l=2e-6 m=1 b=0
Xq2_1 tank cbase mid GND npn13G2 Nx=2
Xq2_2 tank cbase mid GND npn13G2 Nx=2
XCin RFIN base cap_cmim w=25.82e-6 l=25.82e-6 m=1
XCex base emit cap_cmim w=9.5e-6 l=9.5e-6 m=1
XLe emit GNDE GND inductor2 w=12e-6 s=2.1e-6 d=170e-6 nr_r=2 m=1
Xq1_1 mid base emit GND npn13G2 Nx=2
Xq1_2 mid base emit GND npn13G2 Nx=2
Xq1_3 mid base emit GND npn13G2 Nx=2
Xq1_4 mid base emit GND npn13G2 Nx=2
Xq1_5 mid base emit GND npn13G2 Nx=2
Xq1_6 mid base emit GND npn13G2 Nx=2
Xq1_7 mid base emit GND npn13G2 Nx=2
Xq1_8 mid base emit GND npn13G2 Nx=2
XMN1 IREF IREF GND GND sg13_lv_nmos w=2e-6 l=1e-6 ng=1 m=1
XMN2 pgate IREF GND GND sg13_lv_nmos w=2e-6 l=1e-6 ng=1 m=1
XMP1 pgate pgate VCC VCC sg13_lv_pmos w=4e-6 l=1e-6 ng=1 m=1
XMP2 refc pgate VCC VCC sg13_lv_pmos w=4e-6 l=1e-6 ng=1 m=10
XRB refc base GND rppd w=0.5e-6 l=9.62e-6 m=1 b=0
XRcomp refc refb GND rppd w=0.5e-6 l=76.92e-6 m=1 b=0
XCref refc GND cap_cmim w=20e-6 l=20e-6 m=1
Xqr_1 refc refb GND GND npn13G2 Nx=1
Xqr_2 refc refb GND GND npn13G2 Nx=1
.ends
