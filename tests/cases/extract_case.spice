* extract_case.spice    schematic of the extraction test cell
* Input of tests/extract.test, which compares no sizes.

.subckt extract_case A B C QC QB QE GND R1 R2
XL  A   B   GND  inductor2 w=8e-6 s=2.1e-6 d=60e-6 nr_r=1 m=1
XC  A   C        cap_cmim  w=10e-6 l=10e-6 m=1
XQ  QC  QB  QE   GND       npn13G2 Nx=2
XR  R2  R1  GND  rppd      w=0.5e-6 l=2e-6 m=1 b=0
.ends
