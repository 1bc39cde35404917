* ============================================================================
* bench_iref_nodeset.sp    starting guess for the IREF pin, after dc.sp
* ============================================================================
*
* Appended to benches/dc.sp by tests/benches.test. 0.5 V lies near the
* 0.495 V that the IREF pin settles at on the schematic at typical, so that
* the first Newton attempt of the operating point converges.

.nodeset v(iref_die)=0.5
