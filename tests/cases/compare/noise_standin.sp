stand-in of the LNA for the noise reading
* Own case of sasha_compare.test: a resistive stand-in for the LNA, whose
* noise terms the test works by hand.

.subckt lna RFIN RFOUT VCC GNDE GND IREF
Rwire1  RFIN   RFOUT  450
Rout    RFOUT  GND    1000
.ends

vsource  source  0       dc 0 ac 1
rsource  source  rfin    50
rload    rfout   0       1000
xlna     rfin rfout 0 0 0 0  lna

.control
set numdgt=10
noise v(rfout) vsource lin 1 2.44G 2.44G 1
setplot noise1
print all
.endc

.end
