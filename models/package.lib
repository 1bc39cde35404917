* ============================================================================
* package.lib    bond wires, package leads and board parts
* ============================================================================
*
* Read with .include. The package follows the thesis "Bluetooth Low Energy
* RF Front-End for Low-Voltage Applications in CMOS Technology", section
* 3.1, Table 7, with 1 nH and 1 ohm per bond wire and 100 fF each of pin
* and pad capacitance. Surface-mount parts carry the quality factor q at 2.44 GHz
* and the self-resonant frequency srf of their data sheets. Every element
* value is multiplied by a legality factor of 1 or 1/0, so that a missing,
* garbled or out-of-range parameter writes inf into the netlist and
* ngspice stops on it.

* ----------------------------------------------------------------------------
* Bond wire and lead
* ----------------------------------------------------------------------------
*
* The n wires of a lead are taken in parallel without mutual coupling, as
* that table gives no figure for it. A lead takes 1 to 16 wires.

.subckt bondwire a b
Rwire        a    mid  1
Lwire        mid  b    1n
.ends bondwire

.subckt lead board die n=1
.param legal = {1/((n >= 1) && (n <= 16) && (n == floor(n)))}
Cpin         board 0    {legal*100f}
Rwire        board mid  {legal*1/n}
Lwire        mid   die  {legal*1n/n}
Cpad         die   0    {legal*100f}
.ends lead

* ----------------------------------------------------------------------------
* Surface-mount inductor
* ----------------------------------------------------------------------------
*
* A series resistance with the inductance, and the parallel capacitance that
* resonates with it at srf. The resistance is solved so that the whole part,
* capacitance included, shows q at 2.44 GHz, since a data sheet measures Q
* on the part. The model takes l from 0.1 nH to 1 uH, q from 1 to 1000 and
* srf above 2.44 GHz up to 100 GHz.

.subckt smd_inductor a b l=0 q=0 srf=0
.param legal = {1/((l >= 0.1n) && (l <= 1u) && (q >= 1) && (q <= 1000) &&
+              (srf > 2.44g) && (srf <= 100g))}
.param omega  = {2*3.14159265358979*2.44g}
.param cpar   = {1/((2*3.14159265358979*srf)*(2*3.14159265358979*srf)*l)}
.param detune = {1 - omega*omega*l*cpar}
.param rser   = {(sqrt(q*q + 4*omega*cpar*omega*l*detune) - q)/(2*omega*cpar)}
Rseries      a    mid  {legal*rser}
Lseries      mid  b    {legal*l}
Cparallel    a    b    {legal*cpar}
.ends smd_inductor

* ----------------------------------------------------------------------------
* Surface-mount capacitor
* ----------------------------------------------------------------------------
*
* A series resistance and inductance with the capacitance. The inductance
* resonates with c at srf, and the resistance gives q at 2.44 GHz. The model
* takes c from 0.1 pF to 1 uF, q from 1 to 10000 and srf above 2.44 GHz up
* to 100 GHz.

.subckt smd_capacitor a b c=0 q=0 srf=0
.param legal = {1/((c >= 0.1p) && (c <= 1u) && (q >= 1) && (q <= 10000) &&
+              (srf > 2.44g) && (srf <= 100g))}
.param omega  = {2*3.14159265358979*2.44g}
.param lser   = {1/((2*3.14159265358979*srf)*(2*3.14159265358979*srf)*c)}
.param rser   = {(1/(omega*c) - omega*lser)/q}
Rseries      a    mid  {legal*rser}
Lseries      mid  top  {legal*lser}
Cseries      top  b    {legal*c}
.ends smd_capacitor
