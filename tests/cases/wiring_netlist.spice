* wiring_netlist.spice    small extracted netlist for tests/wiring.test, written by hand
* GNDE and VCC have wire resistors, the tank has none. Ld, Cout, Cd and the
* collectors of Q2 share the one node tank, as in the side-by-side floor plan.

.subckt lna RFIN RFOUT VCC GNDE GND IREF
X1 mid base emit GND npn13G2 Nx=2 le=0.9u we=70n
X2 mid base emit GND npn13G2 Nx=2 le=0.9u we=70n
X3 tank cbase mid GND npn13G2 Nx=2 le=0.9u we=70n
X4 tank cbase mid GND npn13G2 Nx=2 le=0.9u we=70n
X5 RFIN.t0 base cap_cmim w=25u l=25u
X6 tank RFOUT cap_cmim w=17u l=17u
X7 tank GND cap_cmim w=3u l=3u
X8 VCC.t1 ddamp cap_cmim w=40u l=40u
Xle_0 emit GNDE.t0 GND inductor2 w=12u s=2.1u d=170u nr_r=2 shunt=0
Coxide_le_0_p emit le_0_p_oxide 6.5e-14
Coxide_le_0_m GNDE.t0 le_0_m_oxide 6.5e-14
Rsubstrate_le_0_p le_0_p_oxide GND 3400
Rsubstrate_le_0_m le_0_m_oxide GND 3400
Xld_0 VCC.t2 tank GND inductor2 w=12u s=2.1u d=220u nr_r=4 shunt=0
Coxide_ld_0_p VCC.t2 ld_0_p_oxide 1.6e-13
Coxide_ld_0_m tank ld_0_m_oxide 1.6e-13
Rsubstrate_ld_0_p ld_0_p_oxide GND 1550
Rsubstrate_ld_0_m ld_0_m_oxide GND 1550
Rwire0 GNDE.t0 GNDE 0.35
Rwire1 RFIN RFIN.t0 0.4
Rwire2 VCC VCC.t1 0.2
Rwire3 VCC VCC.t2 0.1
Cwire0 tank GND 1e-14
.ends lna
