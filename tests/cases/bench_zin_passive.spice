* ============================================================================
* bench_zin_passive.spice    passive stand-in of the lna block for zin_base
* ============================================================================
*
* Cin of 1 pF runs from RFIN to the base, and 100 ohm with 1 nH from the
* base to GNDE. With ideal leads the base sees 100 ohm and 1 nH to ground.
* The other pins carry resistors that give their nodes a DC path.

.subckt lna RFIN RFOUT VCC GNDE GND IREF
cin      RFIN   base   1p
rbase    base   emit   100
lemit    emit   GNDE   1n
rout     RFOUT  GND    1k
rsupply  VCC    GND    1k
rref     IREF   GND    10k
.ends
