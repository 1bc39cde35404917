* Own case of sasha_compare.test: the forms of device lines that
* layout/extract_netlist.tcl writes, one of each part of the LNA.
.subckt lna RFIN RFOUT VCC GNDE GND IREF
X0 mid base emit GND npn13G2 Nx=2 le=0.9u we=70n
X17 refc refb GND GND npn13G2 Nx=1 le=0.9u we=70n
X20 tank cbase mid GND npn13G2 Nx=2 le=0.9u we=70n
X1 VCC.t5 pgate.t3 refc VCC.t1 sg13_lv_pmos w=4u l=1u as=0.76p ad=0.76p
+ ps=4.38u pd=4.38u pre_layout=0
X13 IREF.t1 IREF.t0 GND GND sg13_lv_nmos w=2u l=1u
X7 cbase VCC.t0 GND rppd w=0.5u l=4.06u
X14 refc refb GND rppd w=0.5u l=80.09u
X19 refc base GND rppd w=0.5u l=9.77u
X24 ddamp.t0 GND GND rppd w=4u l=2.04u
X35 RFOUT.t1 GND GND rppd w=0.5u l=1.69u
X37 cdamp.t1 GND GND rppd w=2u l=2.05u
X22 RFIN.t0 base cap_cmim w=25.77u l=25.77u
X27 base emit cap_cmim w=9.5u l=9.5u
Xlna_ld VCC.t14 tank GND inductor2 w=12u s=2.1u d=220u nr_r=4 shunt=0
Rsubstrate_lna_ld_p lna_ld_p_oxide GND 1556.84
Xlna_le emit GNDE.t0 GND inductor2 w=12u s=2.1u d=116.7u nr_r=2 shunt=0
Rsubstrate_lna_le_m lna_le_m_oxide GND 3044.16
Rwire0 GNDE.n8 GNDE.n0 0.549242
Rloose0 a_20108_n5508# GND 1e15
Cwire0 a_20108_n5508# ddamp 3.1096e-16
.ends
