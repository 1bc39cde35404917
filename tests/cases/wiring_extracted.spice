* wiring_extracted.spice    own case of tests/sasha_size.test
* A cut-down netlist in the form of layout/extract_netlist.tcl, with one
* spiral and wiring capacitors between the nets of the layout allowances.

.subckt lna RFIN RFOUT VCC GNDE GND IREF
Xlna_inductor2_12_2p1_220_4_0 VCC tank GND inductor2 w=12u s=2.1u d=220u nr_r=4 shunt=0
Coxide_lna_inductor2_12_2p1_220_4_0_p VCC lna_inductor2_12_2p1_220_4_0_p_oxide 1.5e-13
Rsubstrate_lna_inductor2_12_2p1_220_4_0_p lna_inductor2_12_2p1_220_4_0_p_oxide GND 1556.84
Coxide_lna_inductor2_12_2p1_220_4_0_m tank lna_inductor2_12_2p1_220_4_0_m_oxide 2e-13
Rsubstrate_lna_inductor2_12_2p1_220_4_0_m lna_inductor2_12_2p1_220_4_0_m_oxide GND 1556.84
Rwire0 base base__1 2.5
Cwire0 base GND 1e-14
Cwire1 base__1 emit 5e-15
Cwire2 emit.t3 mid 2e-15
Cwire3 RFIN base 1e-15
Cwire4 tank VCC 3e-15
Cwire5 mid tank 4e-15
Cwire6 refc GND 5e-14
Cwire7 RFOUT GND 6e-15
Cwire8 emit GND 7e-15
Cwire9 RFIN.n2 GND 8e-15
.ends lna
