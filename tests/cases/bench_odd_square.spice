* ============================================================================
* bench_odd_square.spice    stand-in whose third-order products grow as x^2
* ============================================================================
*
* RFOUT is driven with y = a1 x + c x |x| of the voltage x at RFIN, a1 = 10
* and c = 1 per V. The term x |x| is odd, so it makes products at 2 f1 - f2
* and 2 f2 - f1, and it is of second degree, so they grow 2 dB for each dB
* of input.

.subckt lna RFIN RFOUT VCC GNDE GND IREF
.param a1 = 10
.param c  = 1
rin    RFIN   GND    50
bout   RFOUT  GND    v = a1 * v(RFIN,GND) + c * v(RFIN,GND) * abs(v(RFIN,GND))
btank  tank   GND    v = v(VCC,GND) + v(RFOUT,GND)
rtank  tank   GND    1k
rupper VCC    mid    1k
rlower mid    GND    2k
rref   IREF   GND    10k
.ends
