# Training time near its designed limit

The first version of the h1 search scanned the last error-free range inward from both ends at each trial shift, with the full dwell of 8 words for every code. Ordinary training with the words generator in the loop (cocotb on Icarus, seed 1) took 35.0 us on the hand-made ff_m40C_1v89 front-end record, at the 35 us designed limit, and 29.0 us on the tt_27C_1v80 record.

Cause: a trial shift with no error-free code, reached early in the bisection while the range was still wide, cost a full dwell for each of up to 28 codes, and every code that erred also took the full dwell.

Fix: a trial ends at its first error, and after the upward scan has found the first error-free code the search tries the top of the range and otherwise bisects for the last error-free code. The error-free codes are contiguous, so the edges are the ones a full sweep finds. A trial in which the other half errs ends its shift at once (see h1-search-other-half.md). With the third search and the nearest-code trial of trim-search.md included, the logic bench (`python3 tb/logic_bench.py`, seed 11) now gives 26.2 us at tt_27C_1v80, 22.7 us at ss_100C_1v71, 23.1 us at ss_m40C_1v71 and 29.4 us at ff_m40C_1v89.
