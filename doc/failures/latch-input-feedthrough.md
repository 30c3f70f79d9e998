# Input feedthrough and asymmetry of the drawn latch

With the output columns in place (ap about 54 fF of wiring), the extracted slicer still decided a 10 mV input the wrong way after a large opposite one: the latch_tcq bench at tt_27C_1v80 (`signoff sim signoff/lane.toml latch_tcq --corner tt_27C_1v80`) gave a clock-to-Q of 414 ps at 10 mV with the wrong sign, where the schematic with the same capacitance added to ground gave 146 ps and the right sign.

We found the cause by moving groups of the extracted coupling capacitors to ground, each variant run on the same bench through `-D netlist=`:

| Variant | 10 mV decision | Clock-to-Q at 10 mV (ps) |
|---|---|---|
| extraction as it is | wrong | 414 |
| couplings of ap, an, bp, bn grounded | wrong | 424 |
| couplings of ckp, ckn grounded | wrong | 415 |
| couplings of tg, tgb, inp, inn, sp, sn, yp, yn grounded | right | 150 |
| couplings of the latches' inner nets grounded | right | 182 |
| gp/gn couplings made mirror-symmetric, same totals | right | 227 |
| every coupling grounded | right | 135 |

Cause: the held gate nodes gp and gn (about 20 fF each) carried 2.2 fF of coupling to their own TG inputs, because the TG's interleaved source and drain straps run side by side. Once the TG opens, the next input sample feeds about a tenth of itself into the held value, which is as large as the 10 mV being decided. The latch was also not mirror-symmetric about its p and n sides: gp and gn saw 0.70 and 0.57 fF to tgb, and their couplings to qp and qn differed by up to 0.6 fF, partly because the input pair's ABBAAB order is not symmetric under a mirror that swaps the sides.

Fix: the latch's input side was redrawn as its own mirror image with the p and n sides exchanged. The TG PMOS has its source and drain strapped in li only, with gp leaving downwards and dp upwards and each gate covered by an li shield tied to vddl, and the input pair is interdigitated ABBAAB, which is its own mirror image under that exchange. In the latch's own extraction gp now couples 0.18 fF to dp (2.21 before), every coupling of gp matches gn's to the partner net within 0.02 fF, and gp and gn couple 0.27 fF in all to qp and qn. On the extracted block the 10 mV decision after a large opposite one comes out right, with a clock-to-Q of 148 ps at tt_27C_1v80 once the slicer is trimmed as in the lane.
