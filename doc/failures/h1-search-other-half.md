# h1 search hidden by the other half

Both findings below come from ordinary training with the words generator in the loop (cocotb on Icarus, no transistors) on the hand-made front-end records in tests/cases.

The first h1 search ran the even half and then the odd half, and counted an even error only where the odd bit before it was right. On the ff_m40C_1v89 record (seed 1) it set h1_e to 8 with an even range of codes 7 to 9 at shift code 104, where the model's window has no error-free code. The odd half, still at h1 = 0, erred on its ones after a zero from about 212 mV of shift, well below the even half's own edge. The even bits that close the range at that corner are the ones after an odd one that follows an even zero, which is the odd half's weak pattern, so every one of them was skipped and the even range stayed open too long.

A third search of the even half, with the odd h1 set, fixed that record. A run over eight seeds at each corner then showed the same fault in the odd search at ss_m40C_1v71 (seeds 30 and 32): h1_o of 11 and 10 against a model window of code 2 at shift code 118. The even edge was one shift code below the odd edge, and above it the even ones that were still decided right were mostly those followed by an odd zero, because the precursor then adds to them. The odd A slicer was therefore checked only on bits that could not fail, and the odd range climbed with the shift.

Fix: a trial shift at which the other half makes any error counts as failing, so each search ends below both halves' edges, where its range is still centred on h1. The other half's errors cannot come from the searched half, whose wrong decisions only move the other half to the slicer with the lower threshold. The sequencer keeps the third search, because with the odd h1 at zero the first even search stops low enough for its range to reach code 0. The centre is now rounded to the nearer code. The same eight seeds at every corner then gave every trim and h1 within one step of ideal and of the model's window centre.
