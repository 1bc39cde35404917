* ============================================================================
* bench_ideal_package.lib    near shorts in place of board and package
* ============================================================================
*
* Each part is a noiseless 1 uohm resistor, so that a network worked by hand
* sees the ports directly. A 0 V source would serve at DC, but ngspice gives
* a NaN noise figure when one sits on a port node.

.param lb=7.8n lb_q=40 lb_srf=6g

.subckt lead board die n=1
rshort board die 1e-6 noisy=0
.ends

.subckt smd_inductor a b l=1n q=40 srf=6g
rshort a b 1e-6 noisy=0
.ends
