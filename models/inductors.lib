* ============================================================================
* inductors.lib    lumped model of the kit's inductor2 spiral
* ============================================================================
*
* Read with .include. Parameters are in metres as the kit's xschem symbol
* writes them, and nr_r is the number of turns. The geometry follows the
* SG13_dev inductor2 PCell, where d is the inner width across flats of the
* octagon, every further turn adds 2 (w + s) to it, and the two leads run
* 31 um from the pins to the ring. The extraction writer takes the same
* formulas in Tcl from models/spiral.tcl.

* ----------------------------------------------------------------------------
* Process data
* ----------------------------------------------------------------------------
*
* Sheet resistance, thickness and temperature coefficient of TopMetal2 and
* TopMetal1 are the targets of the SG13G2 process specification (RSTM2,
* RSTM1, TC1RSTM2, the layer cross-section). TopMetal1 has 3700 ppm/K, and
* the model applies the TopMetal2 figure of 3800 ppm/K to the whole metal
* resistance. The TopVia2 resistance and the capacitance coefficients to
* substrate are those of the kit's Magic extraction rules (contact via6,
* defaultareacap and defaultperimeter of metal7 and metal6). The substrate
* resistivity is the RSBLK target of 50 ohm cm.
*
*   TopMetal2     11 mohm/sq    3.0 um    3.233 aF/um2    31.175 aF/um
*   TopMetal1     18 mohm/sq    2.0 um    5.649 aF/um2    37.383 aF/um
*   TopVia2       1.1 ohm per via
*   substrate     0.5 ohm m

.model spiral_metal r (tnom=27)

* ----------------------------------------------------------------------------
* Legal range
* ----------------------------------------------------------------------------
*
* The lower limits are those of the kit's inductor2 PCell (SG13_dev, in
* libs.tech/klayout/python/sg13g2_pycell_lib/ihp). Its parameter
* declarations in inductors_code.py give Wmin 2u, Smin 2.1u and minNr_t 1,
* and genLayout raises d to inductor_minD of utility_functions.py, which
* truncates to the 5 nm grid. spiral_dmin is that function, with the
* kit's GridFix written out as floor(x/5nm + 0.001) 5nm. The model stops
* at w and s of 30 um, d of 500 um and 10 turns. Each limit allows 1 pm for
* rounding. Every element value is multiplied by 1/spiral_legal, so a
* missing, garbled or illegal parameter writes inf into the netlist and
* ngspice stops with "unknown parameter (inf)" before any analysis.

.func spiral_corner(w, s) {floor((w/1.4142135623731 + s/2)*2e8 + 0.001)*5e-9 +
+   floor(0.4143*s*2e8 + 0.001)*5e-9}
.func spiral_dmin(w, s, n) {n == 1 ? 2*floor(((s + 2*w)*1.20710678118655 + 0.02u)*2e8 + 0.001)*5e-9 :
+   (n == 2 ? floor(((spiral_corner(w, s) + 0.02u + w)*4.8284271247462 + 0.01u)*2e8 + 0.001)*5e-9 :
+   floor((spiral_corner(w, s)*2 + 2*s + 4*w)*2.4142135623731*2e8 + 0.001)*5e-9)}

.func spiral_legal(w, s, d, n) {(w >= 2u - 1p) && (w <= 30u + 1p) &&
+   (s >= 2.1u - 1p) && (s <= 30u + 1p) && (n >= 1) && (n <= 10) &&
+   (n == floor(n)) && (d <= 500u + 1p) && (d >= spiral_dmin(w, s, n) - 1p)}

* ----------------------------------------------------------------------------
* Geometry
* ----------------------------------------------------------------------------
*
* The ring length is the sum of the centre-line perimeters of the turns,
* 8 tan(pi/8) times their widths across flats. Each lead runs from its pin
* to the centre line of the inner turn, on TopMetal2 for one turn and on
* TopMetal1 under the outer turns otherwise.

.func spiral_dout(w, s, d, n) {d + 2*n*w + 2*(n - 1)*s}
.func spiral_fill(w, s, d, n) {(spiral_dout(w, s, d, n) - d)/(spiral_dout(w, s, d, n) + d)}
.func spiral_ring(w, s, d, n) {3.31370850*(n*(d + w) + n*(n - 1)*(s + w))}
.func spiral_lead(w, s, n) {31u + (n - 1)*(s + w) + w/2}
.func spiral_lead_drawn(w, s, n) {n == 1 ? 31u : 31u + n*w + (n - 1)*s}
.func spiral_area_tm2(w, s, d, n) {w*spiral_ring(w, s, d, n) + (n == 1 ? 2*w*31u : 0)}
.func spiral_perimeter_tm2(w, s, d, n) {2*spiral_ring(w, s, d, n) + (n == 1 ? 4*31u : 0)}
.func spiral_area_tm1(w, s, n) {n == 1 ? 0 : 2*w*spiral_lead_drawn(w, s, n)}
.func spiral_perimeter_tm1(w, s, n) {n == 1 ? 0 : 4*spiral_lead_drawn(w, s, n)}

* ----------------------------------------------------------------------------
* Inductance
* ----------------------------------------------------------------------------
*
* Current-sheet expression for an octagonal spiral with c1 = 1.07,
* c2 = 2.29, c3 = 0 and c4 = 0.19, over the ring alone.

.func spiral_inductance(w, s, d, n) {1.25663706u*n*n*(spiral_dout(w, s, d, n) + d)/2*1.07/2*
+   (ln(2.29/spiral_fill(w, s, d, n)) + 0.19*spiral_fill(w, s, d, n)*spiral_fill(w, s, d, n))}

* ----------------------------------------------------------------------------
* Resistance
* ----------------------------------------------------------------------------
*
* Each layer's drawn length is raised by t / (delta (1 - exp(-t/delta))) for
* skin effect at 2.44 GHz, which assumes that the current crowds to one face
* of the trace. The TopVia2 arrays of the leads and crossings carry no skin
* term. A via array has floor((w/um + 0.06)/1.96) squared vias.

.func spiral_depth(rsh, t) {sqrt(rsh*t/(3.14159265358979*2.44e9*1.25663706u))}
.func spiral_skin(rsh, t) {t/(spiral_depth(rsh, t)*(1 - exp(-t/spiral_depth(rsh, t))))}
.func spiral_lead_sheet(n) {n == 1 ? 11m : 18m}
.func spiral_lead_thickness(n) {n == 1 ? 3u : 2u}
.func spiral_vias(w, n) {n == 1 ? 0 : 2*n*1.1/(floor((w/1u + 0.06)/1.96)*floor((w/1u + 0.06)/1.96))}
.func spiral_rdc(w, s, d, n) {11m*spiral_ring(w, s, d, n)/w +
+   spiral_lead_sheet(n)*2*spiral_lead(w, s, n)/w + spiral_vias(w, n)}
.func spiral_rac(w, s, d, n) {11m*spiral_skin(11m, 3u)*spiral_ring(w, s, d, n)/w +
+   spiral_lead_sheet(n)*spiral_skin(spiral_lead_sheet(n), spiral_lead_thickness(n))*2*spiral_lead(w, s, n)/w +
+   spiral_vias(w, n)}

* ----------------------------------------------------------------------------
* Oxide capacitance and substrate resistance
* ----------------------------------------------------------------------------
*
* Every edge of every turn counts its full perimeter capacitance, so the
* figure of a two-turn spiral stands about 15 percent above that of Magic,
* which shields the facing edges of neighbouring turns. The turns spread
* their current into the substrate as a ring of width b, the span of the
* turns, on the circle r whose perimeter is the mean turn's. A thin ring on
* a half-space has rho ln(32 r/b)/(2 pi^2 r). Each end carries twice that,
* so that the two ends in parallel give the ring's figure. A disc of the
* metal area alone would ignore the spread between the turns and read 33
* to 56 percent high on these spirals.

.func spiral_oxide(w, s, d, n) {3.233u*spiral_area_tm2(w, s, d, n) + 31.175p*spiral_perimeter_tm2(w, s, d, n) +
+   5.649u*spiral_area_tm1(w, s, n) + 37.383p*spiral_perimeter_tm1(w, s, n)}
.func spiral_span(w, s, n) {n*w + (n - 1)*s}
.func spiral_radius(w, s, d, n) {3.31370850*(d + spiral_span(w, s, n))/6.28318531}
.func spiral_substrate_end(w, s, d, n) {0.5*ln(32*spiral_radius(w, s, d, n)/spiral_span(w, s, n))/
+   (9.86960440*spiral_radius(w, s, d, n))}

* ----------------------------------------------------------------------------
* Spiral
* ----------------------------------------------------------------------------
*
* The metal resistance is split at 2.44 GHz into its DC part, which follows
* the resistivity, and its skin excess, which follows its square root. It
* keeps its 2.44 GHz value at every frequency, DC included.
* With shunt=0 both shunt branches hold no capacitance, so that an
* extracted netlist can carry the oxide capacitance as wiring capacitors.

.subckt inductor2 p m bn w=0 s=0 d=0 nr_r=0 shunt=1
.param legal   = {1/spiral_legal(w, s, d, nr_r)/((shunt == 0) || (shunt == 1))}
.param rdc     = {spiral_rdc(w, s, d, nr_r)}
.param rac     = {spiral_rac(w, s, d, nr_r)}
.param cox     = {spiral_oxide(w, s, d, nr_r)}
.param rsub    = {spiral_substrate_end(w, s, d, nr_r)}
Rmetal       p    ms   spiral_metal  r={legal*rdc}          tc1=3.8m
Rskin        ms   ml   spiral_metal  r={legal*(rac - rdc)}  tc1=1.9m
Lseries      ml   m    {legal*spiral_inductance(w, s, d, nr_r)}
Coxide_p     p    sp   {legal*shunt*cox/2}
Rsubstrate_p sp   bn   {legal*rsub}
Coxide_m     m    sm   {legal*shunt*cox/2}
Rsubstrate_m sm   bn   {legal*rsub}
.ends inductor2

* ----------------------------------------------------------------------------
* Substrate branch of one end
* ----------------------------------------------------------------------------
*
* The extracted netlist writes half the oxide capacitance as a wiring
* capacitor from each spiral terminal to a node of its own, and returns
* that node to ground through this resistance.

.subckt spiral_substrate t bn w=0 s=0 d=0 nr_r=0
.param legal   = {1/spiral_legal(w, s, d, nr_r)}
Rsubstrate   t    bn   {legal*spiral_substrate_end(w, s, d, nr_r)}
.ends spiral_substrate
