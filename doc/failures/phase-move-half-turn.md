# Phase moves of more than half a turn

The first phase step moved from the last trial of the upper edge straight to the first trial of the lower edge (reference - 32), and from the last lower trial straight to the centre. In the logic bench's tall-eye case (`python3 tb/logic_bench.py --records build/work/rtl --cases tall`, development record of tt_27C_1v80, RTL on Icarus) the upper edge reached reference + 63, so the next move was 95 codes down. The ramp took the short way, 33 codes up. Training then failed with cause 9 (phase step time-out) instead of cause 7.

Cause: a code and the same code one turn later are the same interpolator setting, but the clock between them has gained or lost a whole period. The deserialised stream therefore slips by two bits against the free-running checker. The 33-code move up left the sampling 1.5 UI after the reference, so every trial after it was judged on misaligned bits and the centre failed its check. The coarse trials then relocked, and the same thing happened again until the time-out expired. An ordinary eye never reached that move, because its upper edge lay about 28 codes above the reference.

Fix: every move of the phase step now stays below half a turn. A move from one side of the reference to the other first goes to the reference, waiting only for the ramp, and then to the trial. The moves are then at most 32 codes from the reference to a first trial, 63 codes back to the reference, and 31 codes from the reference to the centre. The tall-eye case ends with cause 7 again, and the edge search across code 127 to 0 passes. The words generator follows the same short-way rule and refuses a move of exactly half a turn, so a sequencer that broke the rule would show up as a failed case.
