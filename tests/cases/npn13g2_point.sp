* ============================================================================
* npn13g2_point.sp    small-signal data of one npn13G2 at a forced bias
* ============================================================================
*
* The emitter current and VCE are forced, the base sits at 0 V. The
* operating point prints the VBIC terms, and an AC run with the emitter and
* collector at AC ground finds the unity current gain frequency. Run from a
* folder holding a copy of the kit's .spiceinit:
*
*   ngspice -b npn13g2_point.sp
*
* The settings below are those of the plan's hand-built point at two
* corners and of one instance of the first cut. The deck carries the first.
*
*   Setting                  nx   iemit      vce    library   .temp
*   plan point, typical      4    1.5m       0.36   hbt_typ   27
*   plan point, slow_cold    4    1.5m       0.30   hbt_wcs   -40
*   first cut, one instance  2    0.1766m    0.38   hbt_typ   27

.lib cornerHBT.lib hbt_typ
.param nx=4 iemit=1.5m vce=0.36
.temp 27

vbase      bdc    0      dc 0
lchoke     bdc    b      1
ibase      0      b      dc 0 ac 1
cemitter   e      0      1
iemitter   e      neg    dc {iemit}
vneg       neg    0      dc -2
vforce     x      0      dc {vce}
ecollector cdc    x      e 0 1
vprobe     cdc    c      dc 0
xq         c      b      e 0 npn13G2 Nx={nx}

.control
op
show q.xq.qnpn13g2
print v(c)-v(e)
ac dec 20 1G 1T
let h21 = mag(i(vprobe))
meas ac funity when h21=1
.endc

.end
