* ============================================================================
* bench_level_gain.spice    stand-in whose gain follows the input level
* ============================================================================
*
* The linear gain is a1 (tone_emf / 10 mV)^0.2, where tone_emf is the EMF
* amplitude of each tone that the ip3 bench sets for a level, so that the
* fundamental grows 1.2 dB for each dB of input. The cubic term a3 x^3,
* a1 = 10 and a3 = -100 per V^2, keeps its products growing 3 dB for each
* dB.

* The cube is written as a product, since ngspice raises the magnitude of a
* negative base with ^ and ** and would make the term even.

.subckt lna RFIN RFOUT VCC GNDE GND IREF
.param a1   = 10
.param a3   = -100
.param gain = {a1 * (tone_emf / 10m)**0.2}
rin    RFIN   GND    50
bout   RFOUT  GND    v = gain * v(RFIN,GND) + a3 * v(RFIN,GND) * v(RFIN,GND) * v(RFIN,GND)
btank  tank   GND    v = v(VCC,GND) + v(RFOUT,GND)
rtank  tank   GND    1k
rupper VCC    mid    1k
rlower mid    GND    2k
rref   IREF   GND    10k
.ends
