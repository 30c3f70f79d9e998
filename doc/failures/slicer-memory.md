# Slicer decision not cleared in the track phase

At ss_100C_1v71 the slicer's clock-to-Q at 10 mV reached 237 ps after an opposite decision (latch_tcq).

Cause: a held decision of about 0.45 V sits on roughly 120 fF (latch, trim and h1 DACs, mux input). At the slow hot corner the track phase does not discharge it, and the leftover was worth about 15 mV at the slicer input at the next edge.

Fix: dfe_half shorts each slicer's outputs with an 8 um PMOS on tgb while the slicer's TGs pass, and releases it just after they close. Clock-to-Q at 10 mV is now 156 ps at that corner, still over its 120 ps budget (datasheet).
