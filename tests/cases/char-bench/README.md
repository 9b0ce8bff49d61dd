Two points of one arc (fsg_a222oi_1 at ff, A1 in state 010101, measured by `characterize.py --mode fine`),
the same in the three modes' folders (fine: the reference; ngspice; vacask): the input of the benchmark
comparison's checks (`make test`: values just inside and just past each bound, on each side). The CPU
seconds beside each arc are set, not measured: the reference's is the time its measurement took (4.74 s),
ngspice's 3.00 and VACASK's 1.00, so that the ratio is 3, inside the required 2.5; the ratio's own cases
set ngspice's to 2.50 (at the bound: passes) and 2.49 (just under: fails).
