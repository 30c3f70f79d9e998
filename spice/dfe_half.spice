.subckt dfe_half inp inn tg tgb tgx tgxb sp sn qp qn ta4 ta3 ta2 ta1 ta0 tb4 tb3 tb2 tb1 tb0
+ hb4 hb3 hb2 hb1 hb0 force_en force_val vdd vddl vss vbn

* LATCH CLOCK
xck tg tgb ckp ckn vdd vss vbn ck2cml

* SLICERS
xsa inp inn ckp ckn tg tgb ap an vddl vss vbn latch
xsb inp inn ckp ckn tg tgb bp bn vddl vss vbn latch
xtrima ta4 ta3 ta2 ta1 ta0 ap an vdd vss vbn trim_dac
xtrimb tb4 tb3 tb2 tb1 tb0 bp bn vdd vss vbn trim_dac
xh1 hb4 hb3 hb2 hb1 hb0 ap an bp bn vdd vss vbn h1_dac

* SLICER OUTPUT EQUALIZERS
* The slicer outputs are shorted while their TGs pass and released as tgb rises, just after the TGs close.
* Without them the last decision is not cleared within the track phase (worth about 15 mV at the next edge at ss_100C_1v71).
XMeqa ap tgb an vddl sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 ; clears a full held swing well inside the track phase
XMeqb bp tgb bn vddl sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1

* SELECT AND RETIMING
xmux ap an bp bn sp sn yp yn vddl vss vbn sel_mux
xret yp yn ckn ckp tgx tgxb qp qn vddl vss vbn latch
xforce qp qn force_en force_val vdd vss vbn cal_force
.ends dfe_half
