* ============================================================================
* bench_active.spice    small npn13G2 cascode standing in for the lna block
* ============================================================================
*
* Two Q1 instances, xq1_1 and xq1_2, carry the emitter current through
* GNDE alone, as in the block. The passives are ideal.

.subckt lna RFIN RFOUT VCC GNDE GND IREF
cin    RFIN   base   1p
cex    base   emit   300f
le     emit   GNDE   0.8n
xq1_1  mid    base   emit  GND  npn13G2  Nx=4
xq1_2  mid    base   emit  GND  npn13G2  Nx=4
xq2_1  tank   cbase  mid   GND  npn13G2  Nx=4
rcas   VCC    cbase  1k
ccas   cbase  GND    10p
ld     VCC    load   4n
rld    load   tank   4
cd     tank   GND    0.7p
cout   tank   RFOUT  0.4p
rfeed  VCC    refc   3.2k
rb     refc   base   5k
rcomp  refc   refb   40k
xqr_1  refc   refb   GND   GND  npn13G2  Nx=1
cref   refc   GND    10p
xmn1   IREF   IREF   GND   GND  sg13_lv_nmos  w=2u l=1u ng=1 m=1
.ends
