* ============================================================================
* bench_dc_probe.sp    device probes on the active stand-in, after dc.sp
* ============================================================================
*
* Appended to benches/dc.sp by tests/benches.test, on the schematic only.

.control
let ic_probe_ma = (@q.xlna.xq1_1.qnpn13g2[ic] + @q.xlna.xq1_2.qnpn13g2[ic]) * 1e3
let ib_probe_ma = (@q.xlna.xq1_1.qnpn13g2[ib] + @q.xlna.xq1_2.qnpn13g2[ib]) * 1e3
print ic_probe_ma ib_probe_ma
.endc
