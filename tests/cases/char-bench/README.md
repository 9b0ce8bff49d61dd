Two points of one arc (fsg_a222oi_1 at ff, A1 in state 010101, measured by `characterize.py --mode fine`),
the same in the three modes' folders, with the CPU seconds each mode took: the input of the benchmark
comparison's checks (`make test`: values just inside and just past each bound, on each side).
