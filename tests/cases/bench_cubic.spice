* ============================================================================
* bench_cubic.spice    cubic behavioural stand-in of the lna block
* ============================================================================
*
* RFIN sees 50 ohm, and RFOUT is driven with y = a1 x + a3 x^3 of the
* voltage x at RFIN, a1 = 10 and a3 = -1000 per V^2. tank follows RFOUT
* above VCC, and mid sits at 0.8 V on a divider from VCC, so that
* v(tank) - v(mid) is 0.4 V plus y on a 1.2 V supply.

* The cube is written as a product, since ngspice raises the magnitude of a
* negative base with ^ and ** and would make the term even.

.subckt lna RFIN RFOUT VCC GNDE GND IREF
.param a1 = 10
.param a3 = -1000
rin    RFIN   GND    50
bout   RFOUT  GND    v = a1 * v(RFIN,GND) + a3 * v(RFIN,GND) * v(RFIN,GND) * v(RFIN,GND)
btank  tank   GND    v = v(VCC,GND) + v(RFOUT,GND)
rtank  tank   GND    1k
rupper VCC    mid    1k
rlower mid    GND    2k
rref   IREF   GND    10k
.ends
