* ============================================================================
* bench_resistive.spice    resistive stand-in of the lna block
* ============================================================================
*
* With ideal leads and ports at 0 V the operating point is, by hand:
*   VCC to GNDE through 1k, 1k and 500 ohm   0.48 mA, emit 0.24 V, mid 0.72 V
*   VCC to GND through 3k and 1k             0.30 mA, base 0.30 V
*   IREF                                     0.02 mA
*   supply current                           0.80 mA
* The RF path is 50 ohm in series from RFIN to RFOUT.

.subckt lna RFIN RFOUT VCC GNDE GND IREF
rseries  RFIN  RFOUT  50
rcollect VCC   mid    1k
rdrop    mid   emit   1k
remit    emit  GNDE   500
rupper   VCC   base   3k
rlower   base  GND    1k
rref     IREF  GND    10k
.ends
