SASHA kit NaN note case
* ============================================================================
* nan_mirror.sp    smallest deck that prints the kit's NaN note
* ============================================================================
*
* Run with the kit's .spiceinit beside it, which finds the corner files on
* its source path and loads the PSP model. A PSP PMOS diode takes 20 uA
* from an ideal sink, and ngspice's first Newton attempt at the operating
* point fails on it. An npn13G2 hangs off the diode node through 1e18 ohm,
* far too little to steer the diode, and its self-heating limiter is the
* routine that prints "The temperature limiting function received NaN"
* when the NaN of the failed attempt reaches it. ngspice then converges by
* gmin stepping. tests/models.test runs this deck and its variants.

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.temp 27

vdd     vcc    0      1.2
isink   pgate  0      20u
xmp     pgate  pgate  vcc  vcc  sg13_lv_pmos  w=4u l=1u ng=1 m=1
rprobe  pgate  probe  1e18
xq      probe  probe  0    0    npn13G2       Nx=1

.control
set numdgt=10
op
let vgate = v(pgate)
print vgate
.endc

.end
