Select loop of two DFE halves at 3 Gb/s: capture slack from a settled level
.include spice/dfe_half.spice
.include spice/sel_mux.spice
.include spice/cml2cmos.spice
.param T=666.667p UI=333.333p t0=0.2n tedge=40p gap=25p
.param vcm=1.45 big=0.15 vod=0.01 hcode=8 roff1=0 roff2=0
.param cea=16 ceb=16 coa=16 cob=16 cr1=16 cr2=16
.param lvx=0.023 lvy=-0.023 dstart=0 dstep=8p
.options noinit

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Iref vdd vbn 50u
XMbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* TG CLOCKS
* tge falls centred on t0 + 2k UI and tgo on t0 + (2k+1) UI, and each rises gap after the other has fallen
Vtge tges 0 PULSE({vdd} 0 {t0-tedge/2} {tedge} {tedge} {UI+gap} {T})
Vtgeb tgebs 0 PULSE(0 {vdd} {t0-tedge/2} {tedge} {tedge} {UI+gap} {T})
Vtgo tgos 0 PULSE({vdd} 0 {t0+UI-tedge/2} {tedge} {tedge} {UI+gap} {T})
Vtgob tgobs 0 PULSE(0 {vdd} {t0+UI-tedge/2} {tedge} {tedge} {UI+gap} {T})
Rtge tges tge 50
Rtgeb tgebs tgeb 50
Rtgo tgos tgo 50
Rtgob tgobs tgob 50
Ctge tge 0 40f
Ctgeb tgeb 0 40f
Ctgo tgo 0 40f
Ctgob tgob 0 40f

* SLICER INPUT
* Each sample is +big, -big, or 10 mV beyond the selected slicer's threshold on the side opposite to that
* slicer's previous sample (lvx for slicer A, lvy for slicer B). The measured bits are UI 6, 10, 16, 20
* (even half) and 27, 31, 37, 41 (odd half), and the other half's decisions alternate around each of them.
Vdp dps 0 PWL(
+ 0 {vcm+(-big)/2} {t0+146.7p} {vcm+(-big)/2} {t0+186.7p} {vcm+(big)/2} {t0+480.0p} {vcm+(big)/2} {t0+520.0p} {vcm+(big)/2}
+ {t0+813.3p} {vcm+(big)/2} {t0+853.3p} {vcm+(-big)/2} {t0+1146.7p} {vcm+(-big)/2} {t0+1186.7p} {vcm+(big)/2}
+ {t0+1480.0p} {vcm+(big)/2} {t0+1520.0p} {vcm+(big)/2} {t0+1813.3p} {vcm+(big)/2} {t0+1853.3p} {vcm+(lvx)/2}
+ {t0+2146.7p} {vcm+(lvx)/2} {t0+2186.7p} {vcm+(-big)/2} {t0+2480.0p} {vcm+(-big)/2} {t0+2520.0p} {vcm+(big)/2}
+ {t0+2813.3p} {vcm+(big)/2} {t0+2853.3p} {vcm+(big)/2} {t0+3146.7p} {vcm+(big)/2} {t0+3186.7p} {vcm+(lvx)/2}
+ {t0+3480.0p} {vcm+(lvx)/2} {t0+3520.0p} {vcm+(-big)/2} {t0+3813.3p} {vcm+(-big)/2} {t0+3853.3p} {vcm+(-big)/2}
+ {t0+4146.7p} {vcm+(-big)/2} {t0+4186.7p} {vcm+(big)/2} {t0+4480.0p} {vcm+(big)/2} {t0+4520.0p} {vcm+(-big)/2}
+ {t0+4813.3p} {vcm+(-big)/2} {t0+4853.3p} {vcm+(-big)/2} {t0+5146.7p} {vcm+(-big)/2} {t0+5186.7p} {vcm+(lvy)/2}
+ {t0+5480.0p} {vcm+(lvy)/2} {t0+5520.0p} {vcm+(big)/2} {t0+5813.3p} {vcm+(big)/2} {t0+5853.3p} {vcm+(-big)/2}
+ {t0+6146.7p} {vcm+(-big)/2} {t0+6186.7p} {vcm+(-big)/2} {t0+6480.0p} {vcm+(-big)/2} {t0+6520.0p} {vcm+(lvy)/2}
+ {t0+6813.3p} {vcm+(lvy)/2} {t0+6853.3p} {vcm+(big)/2} {t0+7146.7p} {vcm+(big)/2} {t0+7186.7p} {vcm+(big)/2}
+ {t0+7480.0p} {vcm+(big)/2} {t0+7520.0p} {vcm+(big)/2} {t0+7813.3p} {vcm+(big)/2} {t0+7853.3p} {vcm+(-big)/2}
+ {t0+8146.7p} {vcm+(-big)/2} {t0+8186.7p} {vcm+(big)/2} {t0+8480.0p} {vcm+(big)/2} {t0+8520.0p} {vcm+(big)/2}
+ {t0+8813.3p} {vcm+(big)/2} {t0+8853.3p} {vcm+(lvx)/2} {t0+9146.7p} {vcm+(lvx)/2} {t0+9186.7p} {vcm+(-big)/2}
+ {t0+9480.0p} {vcm+(-big)/2} {t0+9520.0p} {vcm+(big)/2} {t0+9813.3p} {vcm+(big)/2} {t0+9853.3p} {vcm+(big)/2}
+ {t0+10146.7p} {vcm+(big)/2} {t0+10186.7p} {vcm+(lvx)/2} {t0+10480.0p} {vcm+(lvx)/2} {t0+10520.0p} {vcm+(-big)/2}
+ {t0+10813.3p} {vcm+(-big)/2} {t0+10853.3p} {vcm+(-big)/2} {t0+11146.7p} {vcm+(-big)/2} {t0+11186.7p} {vcm+(big)/2}
+ {t0+11480.0p} {vcm+(big)/2} {t0+11520.0p} {vcm+(-big)/2} {t0+11813.3p} {vcm+(-big)/2} {t0+11853.3p} {vcm+(-big)/2}
+ {t0+12146.7p} {vcm+(-big)/2} {t0+12186.7p} {vcm+(lvy)/2} {t0+12480.0p} {vcm+(lvy)/2} {t0+12520.0p} {vcm+(big)/2}
+ {t0+12813.3p} {vcm+(big)/2} {t0+12853.3p} {vcm+(-big)/2} {t0+13146.7p} {vcm+(-big)/2} {t0+13186.7p} {vcm+(-big)/2}
+ {t0+13480.0p} {vcm+(-big)/2} {t0+13520.0p} {vcm+(lvy)/2} {t0+13813.3p} {vcm+(lvy)/2} {t0+13853.3p} {vcm+(big)/2}
+ {t0+14146.7p} {vcm+(big)/2} {t0+14186.7p} {vcm+(big)/2} {t0+14480.0p} {vcm+(big)/2} )
Vdn dns 0 PWL(
+ 0 {vcm-(-big)/2} {t0+146.7p} {vcm-(-big)/2} {t0+186.7p} {vcm-(big)/2} {t0+480.0p} {vcm-(big)/2} {t0+520.0p} {vcm-(big)/2}
+ {t0+813.3p} {vcm-(big)/2} {t0+853.3p} {vcm-(-big)/2} {t0+1146.7p} {vcm-(-big)/2} {t0+1186.7p} {vcm-(big)/2}
+ {t0+1480.0p} {vcm-(big)/2} {t0+1520.0p} {vcm-(big)/2} {t0+1813.3p} {vcm-(big)/2} {t0+1853.3p} {vcm-(lvx)/2}
+ {t0+2146.7p} {vcm-(lvx)/2} {t0+2186.7p} {vcm-(-big)/2} {t0+2480.0p} {vcm-(-big)/2} {t0+2520.0p} {vcm-(big)/2}
+ {t0+2813.3p} {vcm-(big)/2} {t0+2853.3p} {vcm-(big)/2} {t0+3146.7p} {vcm-(big)/2} {t0+3186.7p} {vcm-(lvx)/2}
+ {t0+3480.0p} {vcm-(lvx)/2} {t0+3520.0p} {vcm-(-big)/2} {t0+3813.3p} {vcm-(-big)/2} {t0+3853.3p} {vcm-(-big)/2}
+ {t0+4146.7p} {vcm-(-big)/2} {t0+4186.7p} {vcm-(big)/2} {t0+4480.0p} {vcm-(big)/2} {t0+4520.0p} {vcm-(-big)/2}
+ {t0+4813.3p} {vcm-(-big)/2} {t0+4853.3p} {vcm-(-big)/2} {t0+5146.7p} {vcm-(-big)/2} {t0+5186.7p} {vcm-(lvy)/2}
+ {t0+5480.0p} {vcm-(lvy)/2} {t0+5520.0p} {vcm-(big)/2} {t0+5813.3p} {vcm-(big)/2} {t0+5853.3p} {vcm-(-big)/2}
+ {t0+6146.7p} {vcm-(-big)/2} {t0+6186.7p} {vcm-(-big)/2} {t0+6480.0p} {vcm-(-big)/2} {t0+6520.0p} {vcm-(lvy)/2}
+ {t0+6813.3p} {vcm-(lvy)/2} {t0+6853.3p} {vcm-(big)/2} {t0+7146.7p} {vcm-(big)/2} {t0+7186.7p} {vcm-(big)/2}
+ {t0+7480.0p} {vcm-(big)/2} {t0+7520.0p} {vcm-(big)/2} {t0+7813.3p} {vcm-(big)/2} {t0+7853.3p} {vcm-(-big)/2}
+ {t0+8146.7p} {vcm-(-big)/2} {t0+8186.7p} {vcm-(big)/2} {t0+8480.0p} {vcm-(big)/2} {t0+8520.0p} {vcm-(big)/2}
+ {t0+8813.3p} {vcm-(big)/2} {t0+8853.3p} {vcm-(lvx)/2} {t0+9146.7p} {vcm-(lvx)/2} {t0+9186.7p} {vcm-(-big)/2}
+ {t0+9480.0p} {vcm-(-big)/2} {t0+9520.0p} {vcm-(big)/2} {t0+9813.3p} {vcm-(big)/2} {t0+9853.3p} {vcm-(big)/2}
+ {t0+10146.7p} {vcm-(big)/2} {t0+10186.7p} {vcm-(lvx)/2} {t0+10480.0p} {vcm-(lvx)/2} {t0+10520.0p} {vcm-(-big)/2}
+ {t0+10813.3p} {vcm-(-big)/2} {t0+10853.3p} {vcm-(-big)/2} {t0+11146.7p} {vcm-(-big)/2} {t0+11186.7p} {vcm-(big)/2}
+ {t0+11480.0p} {vcm-(big)/2} {t0+11520.0p} {vcm-(-big)/2} {t0+11813.3p} {vcm-(-big)/2} {t0+11853.3p} {vcm-(-big)/2}
+ {t0+12146.7p} {vcm-(-big)/2} {t0+12186.7p} {vcm-(lvy)/2} {t0+12480.0p} {vcm-(lvy)/2} {t0+12520.0p} {vcm-(big)/2}
+ {t0+12813.3p} {vcm-(big)/2} {t0+12853.3p} {vcm-(-big)/2} {t0+13146.7p} {vcm-(-big)/2} {t0+13186.7p} {vcm-(-big)/2}
+ {t0+13480.0p} {vcm-(-big)/2} {t0+13520.0p} {vcm-(lvy)/2} {t0+13813.3p} {vcm-(lvy)/2} {t0+13853.3p} {vcm-(big)/2}
+ {t0+14146.7p} {vcm-(big)/2} {t0+14186.7p} {vcm-(big)/2} {t0+14480.0p} {vcm-(big)/2} )
Rdp dps slp 200
Rdn dns sln 200
Cslp slp 0 20f
Csln sln 0 20f

* CODES
Vh4 hb4 0 {vdd*(floor(hcode/16)-2*floor(hcode/32))}
Vh3 hb3 0 {vdd*(floor(hcode/8)-2*floor(hcode/16))}
Vh2 hb2 0 {vdd*(floor(hcode/4)-2*floor(hcode/8))}
Vh1 hb1 0 {vdd*(floor(hcode/2)-2*floor(hcode/4))}
Vh0 hb0 0 {vdd*(hcode-2*floor(hcode/2))}
* trim codes, one a slicer (cea: even A, ceb: even B, coa, cob, cr1 and cr2 for the replicas' slicers)
Vea4 ea4 0 {vdd*(floor(cea/16)-2*floor(cea/32))}
Vea3 ea3 0 {vdd*(floor(cea/8)-2*floor(cea/16))}
Vea2 ea2 0 {vdd*(floor(cea/4)-2*floor(cea/8))}
Vea1 ea1 0 {vdd*(floor(cea/2)-2*floor(cea/4))}
Vea0 ea0 0 {vdd*(cea-2*floor(cea/2))}
Veb4 eb4 0 {vdd*(floor(ceb/16)-2*floor(ceb/32))}
Veb3 eb3 0 {vdd*(floor(ceb/8)-2*floor(ceb/16))}
Veb2 eb2 0 {vdd*(floor(ceb/4)-2*floor(ceb/8))}
Veb1 eb1 0 {vdd*(floor(ceb/2)-2*floor(ceb/4))}
Veb0 eb0 0 {vdd*(ceb-2*floor(ceb/2))}
Voa4 oa4 0 {vdd*(floor(coa/16)-2*floor(coa/32))}
Voa3 oa3 0 {vdd*(floor(coa/8)-2*floor(coa/16))}
Voa2 oa2 0 {vdd*(floor(coa/4)-2*floor(coa/8))}
Voa1 oa1 0 {vdd*(floor(coa/2)-2*floor(coa/4))}
Voa0 oa0 0 {vdd*(coa-2*floor(coa/2))}
Vob4 ob4 0 {vdd*(floor(cob/16)-2*floor(cob/32))}
Vob3 ob3 0 {vdd*(floor(cob/8)-2*floor(cob/16))}
Vob2 ob2 0 {vdd*(floor(cob/4)-2*floor(cob/8))}
Vob1 ob1 0 {vdd*(floor(cob/2)-2*floor(cob/4))}
Vob0 ob0 0 {vdd*(cob-2*floor(cob/2))}
Vr14 r14 0 {vdd*(floor(cr1/16)-2*floor(cr1/32))}
Vr13 r13 0 {vdd*(floor(cr1/8)-2*floor(cr1/16))}
Vr12 r12 0 {vdd*(floor(cr1/4)-2*floor(cr1/8))}
Vr11 r11 0 {vdd*(floor(cr1/2)-2*floor(cr1/4))}
Vr10 r10 0 {vdd*(cr1-2*floor(cr1/2))}
Vr24 r24 0 {vdd*(floor(cr2/16)-2*floor(cr2/32))}
Vr23 r23 0 {vdd*(floor(cr2/8)-2*floor(cr2/16))}
Vr22 r22 0 {vdd*(floor(cr2/4)-2*floor(cr2/8))}
Vr21 r21 0 {vdd*(floor(cr2/2)-2*floor(cr2/4))}
Vr20 r20 0 {vdd*(cr2-2*floor(cr2/2))}
Vlo lo 0 0

* HALVES AS IN THE LANE
xeven slp sln tge tgeb tgo tgob qop qon qep qen ea4 ea3 ea2 ea1 ea0 eb4 eb3 eb2 eb1 eb0
+ hb4 hb3 hb2 hb1 hb0 lo lo vdd vddl 0 vbn dfe_half
xodd slp sln tgo tgob tge tgeb qep qen qop qon oa4 oa3 oa2 oa1 oa0 ob4 ob3 ob2 ob1 ob0
+ hb4 hb3 hb2 hb1 hb0 lo lo vdd vddl 0 vbn dfe_half
xc2ce qep qen date vdd 0 vbn cml2cmos
xc2co qop qon dato vdd 0 vbn cml2cmos

* SETUP REPLICAS
* Two more halves on the even phase whose own TGs close dstart + (k-2) dstep after the lane's instant in
* period k (from the third period on), so that their mux outputs reach the retiming latches at a different
* time before those latches' TG close each period. Their slicers see 10 mV of alternating sign, opposite
* in the two replicas, with h1 off so that the threshold is zero, and their selects are held on slicer A.
* Each retiming latch drives a mux select and a cml2cmos, as in the lane.
Vtgr tgrs 0 PWL(
+ 0 {vdd} {t0+0*UI-tedge/2} {vdd} {t0+0*UI+tedge/2} 0 {t0+0*UI+UI+gap+tedge-tedge/2} 0
+ {t0+0*UI+UI+gap+tedge+tedge/2} {vdd} {t0+2*UI-tedge/2} {vdd} {t0+2*UI+tedge/2} 0
+ {t0+2*UI+UI+gap+tedge-tedge/2} 0 {t0+2*UI+UI+gap+tedge+tedge/2} {vdd} {t0+4*UI+dstart+0*dstep-tedge/2} {vdd}
+ {t0+4*UI+dstart+0*dstep+tedge/2} 0 {t0+4*UI+UI+gap+tedge-tedge/2} 0 {t0+4*UI+UI+gap+tedge+tedge/2} {vdd}
+ {t0+6*UI+dstart+1*dstep-tedge/2} {vdd} {t0+6*UI+dstart+1*dstep+tedge/2} 0 {t0+6*UI+UI+gap+tedge-tedge/2} 0
+ {t0+6*UI+UI+gap+tedge+tedge/2} {vdd} {t0+8*UI+dstart+2*dstep-tedge/2} {vdd}
+ {t0+8*UI+dstart+2*dstep+tedge/2} 0 {t0+8*UI+UI+gap+tedge-tedge/2} 0 {t0+8*UI+UI+gap+tedge+tedge/2} {vdd}
+ {t0+10*UI+dstart+3*dstep-tedge/2} {vdd} {t0+10*UI+dstart+3*dstep+tedge/2} 0
+ {t0+10*UI+UI+gap+tedge-tedge/2} 0 {t0+10*UI+UI+gap+tedge+tedge/2} {vdd}
+ {t0+12*UI+dstart+4*dstep-tedge/2} {vdd} {t0+12*UI+dstart+4*dstep+tedge/2} 0
+ {t0+12*UI+UI+gap+tedge-tedge/2} 0 {t0+12*UI+UI+gap+tedge+tedge/2} {vdd}
+ {t0+14*UI+dstart+5*dstep-tedge/2} {vdd} {t0+14*UI+dstart+5*dstep+tedge/2} 0
+ {t0+14*UI+UI+gap+tedge-tedge/2} 0 {t0+14*UI+UI+gap+tedge+tedge/2} {vdd}
+ {t0+16*UI+dstart+6*dstep-tedge/2} {vdd} {t0+16*UI+dstart+6*dstep+tedge/2} 0
+ {t0+16*UI+UI+gap+tedge-tedge/2} 0 {t0+16*UI+UI+gap+tedge+tedge/2} {vdd}
+ {t0+18*UI+dstart+7*dstep-tedge/2} {vdd} {t0+18*UI+dstart+7*dstep+tedge/2} 0
+ {t0+18*UI+UI+gap+tedge-tedge/2} 0 {t0+18*UI+UI+gap+tedge+tedge/2} {vdd}
+ {t0+20*UI+dstart+8*dstep-tedge/2} {vdd} {t0+20*UI+dstart+8*dstep+tedge/2} 0
+ {t0+20*UI+UI+gap+tedge-tedge/2} 0 {t0+20*UI+UI+gap+tedge+tedge/2} {vdd}
+ {t0+22*UI+dstart+9*dstep-tedge/2} {vdd} {t0+22*UI+dstart+9*dstep+tedge/2} 0
+ {t0+22*UI+UI+gap+tedge-tedge/2} 0 {t0+22*UI+UI+gap+tedge+tedge/2} {vdd}
+ {t0+24*UI+dstart+10*dstep-tedge/2} {vdd} {t0+24*UI+dstart+10*dstep+tedge/2} 0
+ {t0+24*UI+UI+gap+tedge-tedge/2} 0 {t0+24*UI+UI+gap+tedge+tedge/2} {vdd}
+ {t0+26*UI+dstart+11*dstep-tedge/2} {vdd} {t0+26*UI+dstart+11*dstep+tedge/2} 0
+ {t0+26*UI+UI+gap+tedge-tedge/2} 0 {t0+26*UI+UI+gap+tedge+tedge/2} {vdd}
+ {t0+28*UI+dstart+12*dstep-tedge/2} {vdd} {t0+28*UI+dstart+12*dstep+tedge/2} 0
+ {t0+28*UI+UI+gap+tedge-tedge/2} 0 {t0+28*UI+UI+gap+tedge+tedge/2} {vdd}
+ {t0+30*UI+dstart+13*dstep-tedge/2} {vdd} {t0+30*UI+dstart+13*dstep+tedge/2} 0
+ {t0+30*UI+UI+gap+tedge-tedge/2} 0 {t0+30*UI+UI+gap+tedge+tedge/2} {vdd}
+ {t0+32*UI+dstart+14*dstep-tedge/2} {vdd} {t0+32*UI+dstart+14*dstep+tedge/2} 0
+ {t0+32*UI+UI+gap+tedge-tedge/2} 0 {t0+32*UI+UI+gap+tedge+tedge/2} {vdd}
+ {t0+34*UI+dstart+15*dstep-tedge/2} {vdd} {t0+34*UI+dstart+15*dstep+tedge/2} 0
+ {t0+34*UI+UI+gap+tedge-tedge/2} 0 {t0+34*UI+UI+gap+tedge+tedge/2} {vdd}
+ {t0+36*UI+dstart+16*dstep-tedge/2} {vdd} {t0+36*UI+dstart+16*dstep+tedge/2} 0
+ {t0+36*UI+UI+gap+tedge-tedge/2} 0 {t0+36*UI+UI+gap+tedge+tedge/2} {vdd}
+ {t0+38*UI+dstart+17*dstep-tedge/2} {vdd} {t0+38*UI+dstart+17*dstep+tedge/2} 0
+ {t0+38*UI+UI+gap+tedge-tedge/2} 0 {t0+38*UI+UI+gap+tedge+tedge/2} {vdd}
+ {t0+40*UI+dstart+18*dstep-tedge/2} {vdd} {t0+40*UI+dstart+18*dstep+tedge/2} 0
+ {t0+40*UI+UI+gap+tedge-tedge/2} 0 {t0+40*UI+UI+gap+tedge+tedge/2} {vdd} )
Vtgrb tgrbs 0 PWL(
+ 0 0 {t0+0*UI-tedge/2} 0 {t0+0*UI+tedge/2} {vdd} {t0+0*UI+UI+gap+tedge-tedge/2} {vdd}
+ {t0+0*UI+UI+gap+tedge+tedge/2} 0 {t0+2*UI-tedge/2} 0 {t0+2*UI+tedge/2} {vdd}
+ {t0+2*UI+UI+gap+tedge-tedge/2} {vdd} {t0+2*UI+UI+gap+tedge+tedge/2} 0 {t0+4*UI+dstart+0*dstep-tedge/2} 0
+ {t0+4*UI+dstart+0*dstep+tedge/2} {vdd} {t0+4*UI+UI+gap+tedge-tedge/2} {vdd} {t0+4*UI+UI+gap+tedge+tedge/2} 0
+ {t0+6*UI+dstart+1*dstep-tedge/2} 0 {t0+6*UI+dstart+1*dstep+tedge/2} {vdd}
+ {t0+6*UI+UI+gap+tedge-tedge/2} {vdd} {t0+6*UI+UI+gap+tedge+tedge/2} 0 {t0+8*UI+dstart+2*dstep-tedge/2} 0
+ {t0+8*UI+dstart+2*dstep+tedge/2} {vdd} {t0+8*UI+UI+gap+tedge-tedge/2} {vdd} {t0+8*UI+UI+gap+tedge+tedge/2} 0
+ {t0+10*UI+dstart+3*dstep-tedge/2} 0 {t0+10*UI+dstart+3*dstep+tedge/2} {vdd}
+ {t0+10*UI+UI+gap+tedge-tedge/2} {vdd} {t0+10*UI+UI+gap+tedge+tedge/2} 0 {t0+12*UI+dstart+4*dstep-tedge/2} 0
+ {t0+12*UI+dstart+4*dstep+tedge/2} {vdd} {t0+12*UI+UI+gap+tedge-tedge/2} {vdd}
+ {t0+12*UI+UI+gap+tedge+tedge/2} 0 {t0+14*UI+dstart+5*dstep-tedge/2} 0
+ {t0+14*UI+dstart+5*dstep+tedge/2} {vdd} {t0+14*UI+UI+gap+tedge-tedge/2} {vdd}
+ {t0+14*UI+UI+gap+tedge+tedge/2} 0 {t0+16*UI+dstart+6*dstep-tedge/2} 0
+ {t0+16*UI+dstart+6*dstep+tedge/2} {vdd} {t0+16*UI+UI+gap+tedge-tedge/2} {vdd}
+ {t0+16*UI+UI+gap+tedge+tedge/2} 0 {t0+18*UI+dstart+7*dstep-tedge/2} 0
+ {t0+18*UI+dstart+7*dstep+tedge/2} {vdd} {t0+18*UI+UI+gap+tedge-tedge/2} {vdd}
+ {t0+18*UI+UI+gap+tedge+tedge/2} 0 {t0+20*UI+dstart+8*dstep-tedge/2} 0
+ {t0+20*UI+dstart+8*dstep+tedge/2} {vdd} {t0+20*UI+UI+gap+tedge-tedge/2} {vdd}
+ {t0+20*UI+UI+gap+tedge+tedge/2} 0 {t0+22*UI+dstart+9*dstep-tedge/2} 0
+ {t0+22*UI+dstart+9*dstep+tedge/2} {vdd} {t0+22*UI+UI+gap+tedge-tedge/2} {vdd}
+ {t0+22*UI+UI+gap+tedge+tedge/2} 0 {t0+24*UI+dstart+10*dstep-tedge/2} 0
+ {t0+24*UI+dstart+10*dstep+tedge/2} {vdd} {t0+24*UI+UI+gap+tedge-tedge/2} {vdd}
+ {t0+24*UI+UI+gap+tedge+tedge/2} 0 {t0+26*UI+dstart+11*dstep-tedge/2} 0
+ {t0+26*UI+dstart+11*dstep+tedge/2} {vdd} {t0+26*UI+UI+gap+tedge-tedge/2} {vdd}
+ {t0+26*UI+UI+gap+tedge+tedge/2} 0 {t0+28*UI+dstart+12*dstep-tedge/2} 0
+ {t0+28*UI+dstart+12*dstep+tedge/2} {vdd} {t0+28*UI+UI+gap+tedge-tedge/2} {vdd}
+ {t0+28*UI+UI+gap+tedge+tedge/2} 0 {t0+30*UI+dstart+13*dstep-tedge/2} 0
+ {t0+30*UI+dstart+13*dstep+tedge/2} {vdd} {t0+30*UI+UI+gap+tedge-tedge/2} {vdd}
+ {t0+30*UI+UI+gap+tedge+tedge/2} 0 {t0+32*UI+dstart+14*dstep-tedge/2} 0
+ {t0+32*UI+dstart+14*dstep+tedge/2} {vdd} {t0+32*UI+UI+gap+tedge-tedge/2} {vdd}
+ {t0+32*UI+UI+gap+tedge+tedge/2} 0 {t0+34*UI+dstart+15*dstep-tedge/2} 0
+ {t0+34*UI+dstart+15*dstep+tedge/2} {vdd} {t0+34*UI+UI+gap+tedge-tedge/2} {vdd}
+ {t0+34*UI+UI+gap+tedge+tedge/2} 0 {t0+36*UI+dstart+16*dstep-tedge/2} 0
+ {t0+36*UI+dstart+16*dstep+tedge/2} {vdd} {t0+36*UI+UI+gap+tedge-tedge/2} {vdd}
+ {t0+36*UI+UI+gap+tedge+tedge/2} 0 {t0+38*UI+dstart+17*dstep-tedge/2} 0
+ {t0+38*UI+dstart+17*dstep+tedge/2} {vdd} {t0+38*UI+UI+gap+tedge-tedge/2} {vdd}
+ {t0+38*UI+UI+gap+tedge+tedge/2} 0 {t0+40*UI+dstart+18*dstep-tedge/2} 0
+ {t0+40*UI+dstart+18*dstep+tedge/2} {vdd} {t0+40*UI+UI+gap+tedge-tedge/2} {vdd}
+ {t0+40*UI+UI+gap+tedge+tedge/2} 0 )
Vtgrx tgrxs 0 PULSE({vdd} 0 {t0+UI-tedge/2} {tedge} {tedge} {UI+gap} {T})
Vtgrxb tgrxbs 0 PULSE(0 {vdd} {t0+UI-tedge/2} {tedge} {tedge} {UI+gap} {T})
* Each replica's input alternates vod about its own slicer's threshold (roff1, roff2, found below), as
* calibration centres a slicer in the lane; replica 2 takes the complement.
Vrp1 rp1 0 PULSE({vcm+roff1/2+vod/2} {vcm+roff1/2-vod/2} {t0-T/4} 40p 40p {T-40p} {2*T})
Vrn1 rn1 0 PULSE({vcm-roff1/2-vod/2} {vcm-roff1/2+vod/2} {t0-T/4} 40p 40p {T-40p} {2*T})
Vrp2 rp2 0 PULSE({vcm+roff2/2-vod/2} {vcm+roff2/2+vod/2} {t0-T/4} 40p 40p {T-40p} {2*T})
Vrn2 rn2 0 PULSE({vcm-roff2/2+vod/2} {vcm-roff2/2-vod/2} {t0-T/4} 40p 40p {T-40p} {2*T})
Vrsp rsps 0 {vdd}
Vrsn rsns 0 {vdd-0.4}
Vrd rd 0 {vdd-0.2}
.subckt replica rps rns tgrs tgrbs tgrxs tgrxbs rsps rsns rd qp qn tb4 tb3 tb2 tb1 tb0 lo vdd vddl vss vbn
Rtgr tgrs tgr 50
Rtgrb tgrbs tgrb 50
Rtgrx tgrxs tgrx 50
Rtgrxb tgrxbs tgrxb 50
Ctgr tgr vss 40f
Ctgrb tgrb vss 40f
Ctgrx tgrx vss 40f
Ctgrxb tgrxb vss 40f
Rrp rps inp 200
Rrn rns inn 200
Crp inp vss 20f
Crn inn vss 20f
Rrsp rsps sp 390
Rrsn rsns sn 390
xhalf inp inn tgr tgrb tgrx tgrxb sp sn qp qn tb4 tb3 tb2 tb1 tb0 tb4 tb3 tb2 tb1 tb0
+ lo lo lo lo lo lo lo vdd vddl vss vbn dfe_half
xsel rd rd rd rd qp qn ly lyb vddl vss vbn sel_mux
xc2c qp qn dat vdd vss vbn cml2cmos
.ends replica
xrep1 rp1 rn1 tgrs tgrbs tgrxs tgrxbs rsps rsns rd r1qp r1qn r14 r13 r12 r11 r10 lo vdd vddl 0 vbn replica
xrep2 rp2 rn2 tgrs tgrbs tgrxs tgrxbs rsps rsns rd r2qp r2qn r24 r23 r22 r21 r20 lo vdd vddl 0 vbn replica

.control
let ui = 333.333e-12
let halfvdd = 0
let settled = 0.8
let s0 = 0
let nrep = 21
let s1 = vector(nrep)*0
let d1 = vector(nrep)*0
let s2 = vector(nrep)*0
let d2 = vector(nrep)*0
let nbits = 8
let slack = 1
let worst = vector(5)*0
let settle_fail = 0
let capture_fail = 0

* RUN START AND SAVED NETS
* Every source holds its first value until the first TG edge (t0 - tedge/2) or, with alternating replica
* inputs, until their first edge a quarter period before t0. The circuit rests at its operating point until
* then, so t0 only shifts the run. Runs with steady replica inputs start at 50 ps, the others at 0.2 ns.
* Only the probed nets are saved, because every control line walks all stored vectors.
let tquiet = 50e-12
let tactive = 0.2e-9
set probes = ( vdd tge tgo qep qen qop qon r1qp r1qn r2qp r2qn xrep1.tgr xrep1.tgrx )
set probes = ( $probes xeven.ap xeven.an xeven.bp xeven.bn xeven.yp xeven.yn )
set probes = ( $probes xodd.ap xodd.an xodd.bp xodd.bn xodd.yp xodd.yn )
set probes = ( $probes xrep1.xhalf.ap xrep1.xhalf.an xrep1.xhalf.yp xrep1.xhalf.yn )
set probes = ( $probes xrep2.xhalf.ap xrep2.xhalf.an xrep2.xhalf.yp xrep2.xhalf.yn )

* TRIM CALIBRATION
* Every slicer is trimmed as the lane's calibration does it, with h1 off and zero input: a successive
* approximation from the top bit that keeps a ctrial ccode when at least two of three decisions are cones.
save $probes
op
let const.halfvdd = v(vdd)/2
setplot const
let tstart = tquiet
alterparam t0 = $&tstart
alterparam big = 0
alterparam lvx = 0
alterparam lvy = 0
alterparam vod = 0
alterparam hcode = 0
let slicers = 6
let ccode = vector(slicers)*0
let ctrial = vector(slicers)*0
let bitval = 16
let tcal = tstart + 7*ui + 300e-12
while bitval > 0.5
  setplot const
  let ctrial = ccode + bitval
  let t_ea = ctrial[0]
  let t_eb = ctrial[1]
  let t_oa = ctrial[2]
  let t_ob = ctrial[3]
  let t_r1 = ctrial[4]
  let t_r2 = ctrial[5]
  alterparam cea = $&t_ea
  alterparam ceb = $&t_eb
  alterparam coa = $&t_oa
  alterparam cob = $&t_ob
  alterparam cr1 = $&t_r1
  alterparam cr2 = $&t_r2
  reset
  save $probes
  tran 10p $&tcal
  let ec0 = v(xeven.ap) - v(xeven.an)
  let ec1 = v(xeven.bp) - v(xeven.bn)
  let ec2 = v(xodd.ap) - v(xodd.an)
  let ec3 = v(xodd.bp) - v(xodd.bn)
  let ec4 = v(xrep1.xhalf.ap) - v(xrep1.xhalf.an)
  let ec5 = v(xrep2.xhalf.ap) - v(xrep2.xhalf.an)
  let cones = vector(slicers)*0
  let k = 1
  while k < 4
    let te_k = tstart + 2*k*ui + 280e-12
    let to_k = te_k + ui
    meas tran cal0 find ec0 at=$&te_k
    meas tran cal1 find ec1 at=$&te_k
    meas tran cal2 find ec2 at=$&to_k
    meas tran cal3 find ec3 at=$&to_k
    meas tran cal4 find ec4 at=$&te_k
    meas tran cal5 find ec5 at=$&te_k
    let dcal = vector(slicers)*0
    let dcal[0] = cal0
    let dcal[1] = cal1
    let dcal[2] = cal2
    let dcal[3] = cal3
    let dcal[4] = cal4
    let dcal[5] = cal5
    let j = 0
    while j < slicers
      if dcal[j] gt 0
        let cones[j] = cones[j] + 1
      end
      let j = j + 1
    end
    let k = k + 1
  end
  let j = 0
  while j < slicers
    if cones[j] > 1
      let const.ccode[j] = const.ctrial[j]
    end
    let j = j + 1
  end
  let const.bitval = const.bitval/2
end
setplot const
let c_ea = ccode[0]
let c_eb = ccode[1]
let c_oa = ccode[2]
let c_ob = ccode[3]
let c_r1 = ccode[4]
let c_r2 = ccode[5]
alterparam cea = $&c_ea
alterparam ceb = $&c_eb
alterparam coa = $&c_oa
alterparam cob = $&c_ob
alterparam cr1 = $&c_r1
alterparam cr2 = $&c_r2
alterparam big = 0.15
alterparam hcode = 8
alterparam vod = 0.01
echo "trim codes (even A, even B, odd A, odd B, replicas) $&c_ea $&c_eb $&c_oa $&c_ob $&c_r1 $&c_r2"

* THRESHOLD OF SLICER A AT THE H1 CODE, AND OF EACH REPLICA'S SLICER
* bisection on UI 6, where slicer A follows a +big sample and is selected; the replicas' slicers (h1 off)
* see a steady input in the same runs and decide after their second TG close. The trim leaves each
* replica's threshold within one trim step below zero, so the replicas are bisected from -6 to +2 mV
* in all but the last run.
let bracket_lo = 0.01
let bracket_hi = 0.05
let lo = bracket_lo
let hi = bracket_hi
let rbracket_lo = -0.006
let rbracket_hi = 0.002
let rlo1 = rbracket_lo
let rhi1 = rbracket_hi
let rlo2 = rbracket_lo
let rhi2 = rbracket_hi
let tdecide = tstart + 6*ui + 280e-12
let tbisect = tdecide + 20e-12
let iter = 0
alterparam vod = 0
while iter < 6
  setplot const
  let trial = (lo + hi)/2
  let rtrial1 = (rlo1 + rhi1)/2
  let rtrial2 = (rlo2 + rhi2)/2
  alterparam lvx = $&trial
  alterparam roff1 = $&rtrial1
  alterparam roff2 = $&rtrial2
  reset
  save $probes
  tran 10p $&tbisect
  let da = v(xeven.ap) - v(xeven.an)
  let dr1 = v(xrep1.xhalf.ap) - v(xrep1.xhalf.an)
  let dr2 = v(xrep2.xhalf.ap) - v(xrep2.xhalf.an)
  meas tran decided find da at=$&tdecide
  meas tran trd when v(xrep1.tgr)=$&halfvdd fall=2
  let trdec = trd + 280e-12
  meas tran rdecided1 find dr1 at=$&trdec
  meas tran rdecided2 find dr2 at=$&trdec
  if decided > 0
    let const.hi = const.trial
  else
    let const.lo = const.trial
  end
  if rdecided1 > 0
    let const.rhi1 = const.rtrial1
  else
    let const.rlo1 = const.rtrial1
  end
  if rdecided2 > 0
    let const.rhi2 = const.rtrial2
  else
    let const.rlo2 = const.rtrial2
  end
  let const.iter = const.iter + 1
end
setplot const
let rth1 = (rlo1 + rhi1)/2
let rth2 = (rlo2 + rhi2)/2
let replica1_mv = rth1*1e3
let replica2_mv = rth2*1e3
echo "replica1_threshold_mv = $&replica1_mv"
echo "replica2_threshold_mv = $&replica2_mv"
let rinside = 1
if rth1 < rbracket_lo + 0.0002 | rth2 < rbracket_lo + 0.0002
  let rinside = 0
end
if rth1 > rbracket_hi - 0.0002 | rth2 > rbracket_hi - 0.0002
  let rinside = 0
end

* LAST THRESHOLD RUN, WITH THE REPLICA DATA TIMING
* The replicas are centred and alternate, for the first data-to-close time. Their inputs move before t0,
* so this run starts at 0.2 ns.
let trial = (lo + hi)/2
alterparam lvx = $&trial
alterparam vod = 0.01
alterparam roff1 = $&rth1
alterparam roff2 = $&rth2
let tstart = tactive
alterparam t0 = $&tstart
reset
save $probes
let tdecide = tstart + 6*ui + 280e-12
let tbisect = tdecide + 20e-12
tran 10p $&tbisect
let da = v(xeven.ap) - v(xeven.an)
meas tran decided find da at=$&tdecide
if decided > 0
  let const.hi = const.trial
else
  let const.lo = const.trial
end
let ye = v(xeven.yp) - v(xeven.yn)
let y1 = v(xrep1.xhalf.yp) - v(xrep1.xhalf.yn)
let y2 = v(xrep2.xhalf.yp) - v(xrep2.xhalf.yn)
meas tran tce when v(tgo)=$&halfvdd fall=3
meas tran trs when v(xrep1.tgr)=$&halfvdd fall=3
meas tran trc when v(xrep1.tgrx)=$&halfvdd fall=3
let tye = tce - 10e-12
meas tran sye find ye at=$&tye
let lvl = settled*abs(sye)
let nlvl = -lvl
meas tran t1 when y1=$&nlvl fall=1 td=$&trs
meas tran t2 when y2=$&lvl rise=1 td=$&trs
let const.s0 = trc - max(t1, t2)
setplot const
let vth = (lo + hi)/2
let vth_mv = vth*1e3
let inside = 1
if vth < bracket_lo + 0.001
  let inside = 0
end
if vth > bracket_hi - 0.001
  let inside = 0
end

* LOOP RUN
* the replicas sweep the data-to-close time from about 150 ps to 0 in 19 steps
let vx = vth - 0.01
let vy = -vx
let ds = max(s0 - 150e-12, -60e-12)
alterparam lvx = $&vx
alterparam lvy = $&vy
alterparam dstart = $&ds
alterparam dstep = 8.3e-12
reset
save $probes
let tstop = tstart + 42*ui + 300e-12
tran 10p $&tstop
set loopplot = $curplot

* SETTLED SWINGS
* taken from prep bits with 150 mV inputs, 10 ps before the retiming TG close: the mux output, the slicers
* and the retiming output while it is still transparent (its held swing is larger by the discharge current)
let ye = v(xeven.yp) - v(xeven.yn)
let yo = v(xodd.yp) - v(xodd.yn)
let ae = v(xeven.ap) - v(xeven.an)
let be = v(xeven.bp) - v(xeven.bn)
let ao = v(xodd.ap) - v(xodd.an)
let bo = v(xodd.bp) - v(xodd.bn)
let qe = v(qep) - v(qen)
let qo = v(qop) - v(qon)
meas tran tce when v(tgo)=$&halfvdd fall=3
meas tran tco when v(tge)=$&halfvdd fall=14
let tye = tce - 10e-12
let tyo = tco - 10e-12
meas tran sye find ye at=$&tye
meas tran syo find yo at=$&tyo
meas tran sae find ae at=$&tye
meas tran sbe find be at=$&tye
meas tran sao find ao at=$&tyo
meas tran sbo find bo at=$&tyo
meas tran sqe find qe at=$&tye
meas tran sqo find qo at=$&tyo

* RETIMING SETUP FROM THE SETTLED LEVEL
* replica period k: data-to-close time s and delay d from the data's settled level to Q's
let rep = 1
while rep < 3
  if rep = 1
    let yr = v(xrep1.xhalf.yp) - v(xrep1.xhalf.yn)
    let qr = v(r1qp) - v(r1qn)
  else
    let yr = v(xrep2.xhalf.yp) - v(xrep2.xhalf.yn)
    let qr = v(r2qp) - v(r2qn)
  end
  let ylvl = settled*abs(sye)
  let qlvl = settled*abs(sqe)
  let k = 2
  while k < nrep
    let fk = k + 1
    meas tran trs when v(xrep1.tgr)=$&halfvdd fall=$&fk
    meas tran trc when v(xrep1.tgrx)=$&halfvdd fall=$&fk
    let dir = (2*(k % 2) - 1)*(3 - 2*rep)
    let lvl = dir*ylvl
    let tlate = trc + 40e-12
    meas tran ylate find yr at=$&tlate
    let d = 1e-9
    let s = -1e-9
    if ylate*dir > ylvl
      if dir > 0
        meas tran tdat when yr=$&lvl rise=1 td=$&trs
      else
        meas tran tdat when yr=$&lvl fall=1 td=$&trs
      end
      let s = trc - tdat
      let tchk = trc + 250e-12
      meas tran qchk find qr at=$&tchk
      if qchk*dir > qlvl
        let qdir = dir*qlvl
        if dir > 0
          meas tran tq when qr=$&qdir rise=1 td=$&tdat
        else
          meas tran tq when qr=$&qdir fall=1 td=$&tdat
        end
        let d = tq - tdat
      end
    end
    if rep = 1
      let const.s1[k] = s
      let const.d1[k] = d
    else
      let const.s2[k] = s
      let const.d2[k] = d
    end
    let k = k + 1
  end
  let rep = rep + 1
end

* setup for each direction: the data-to-close time at which d exceeds its least value by 10 %
setplot const
let setup_dir = vector(2)*0
let found_dir = vector(2)*0
let side = 0
while side < 2
  let sv = vector(nrep)*0
  let dv = vector(nrep)*0
  let k = 2
  while k < nrep
    if (k % 2) = side
      let sv[k] = s1[k]
      let dv[k] = d1[k]
    else
      let sv[k] = s2[k]
      let dv[k] = d2[k]
    end
    let k = k + 1
  end
  let dmin = 1
  let kmin = 0
  let k = 2
  let state = 0
  while k < nrep
    if state = 0
      if dv[k] < 0.5e-9
        let state = 1
      end
    end
    if state = 1
      if dv[k] > 0.5e-9
        let state = 2
      else
        if dv[k] < dmin
          let dmin = dv[k]
          let kmin = k
        end
      end
    end
    let k = k + 1
  end
  let limit = 1.1*dmin
  let k = kmin + 1
  if kmin = 0
    let k = nrep
  end
  while k < nrep
    if found_dir[side] = 0
      if dv[k] > limit
        let setup_dir[side] = sv[k-1]
        if dv[k] < 0.5e-9
          let setup_dir[side] = sv[k-1] + (sv[k] - sv[k-1])*(limit - dv[k-1])/(dv[k] - dv[k-1])
        end
        let found_dir[side] = 1
      end
    end
    let k = k + 1
  end
  let side = side + 1
end
let setup = max(setup_dir[0], setup_dir[1])
echo "replica sweep: period, data-to-close and delay (ps) for falling then rising data"
let k = 2
while k < nrep
  let sa = 1e12*s1[k]
  let da = 1e12*d1[k]
  let sb = 1e12*s2[k]
  let db = 1e12*d2[k]
  if (k % 2) = 1
    let sa = 1e12*s2[k]
    let da = 1e12*d2[k]
    let sb = 1e12*s1[k]
    let db = 1e12*d1[k]
  end
  echo "  $&k: $&sa $&da, $&sb $&db"
  let k = k + 1
end
let setup_found = found_dir[0]*found_dir[1]

* SLACK OF EACH MEASURED BIT
* from the mux output reaching the settled level to its retiming TG close, less the setup
setplot $loopplot
echo "measured bits, times in ps from the capturing slicer's TG close"
compose mbits values 6 10 16 20 27 31 37 41
compose mrise values 0 0 1 1 0 0 1 1
let bit = 0
while bit < nbits
  let n = mbits[bit]
  let dir = 2*mrise[bit] - 1
  let m = floor(n/2)
  if n % 2 = 0
    let y = ye
    let q = qe
    let sel = qo
    let ylvl = settled*abs(sye)
    let slvl = settled*abs(sqo)
    let fs = m + 1
    meas tran ts when v(tge)=$&halfvdd fall=$&fs
    meas tran tc when v(tgo)=$&halfvdd fall=$&fs
    if dir < 0
      let w = ae
      let wlvl = settled*abs(sae)
    else
      let w = be
      let wlvl = settled*abs(sbe)
    end
  else
    let y = yo
    let q = qo
    let sel = qe
    let ylvl = settled*abs(syo)
    let slvl = settled*abs(sqe)
    let fs = m + 1
    let fc = m + 2
    meas tran ts when v(tgo)=$&halfvdd fall=$&fs
    meas tran tc when v(tge)=$&halfvdd fall=$&fc
    if dir < 0
      let w = ao
      let wlvl = settled*abs(sao)
    else
      let w = bo
      let wlvl = settled*abs(sbo)
    end
  end
  let tlate = tc + 40e-12
  let tchk = tc + 250e-12
  meas tran ylate find y at=$&tlate
  meas tran wlate find w at=$&tlate
  meas tran qchk find q at=$&tchk
  if qchk*dir < 0
    let const.capture_fail = const.capture_fail + 1
  end
  if ylate*dir > ylvl
    if wlate*dir > wlvl
      let lvl = dir*ylvl
      let wl = dir*wlvl
      let sl = -dir*slvl
      let tprev = ts - ui
      if dir > 0
        meas tran ty when y=$&lvl rise=1 td=$&ts
        meas tran tw when w=$&wl rise=1 td=$&ts
        meas tran tsel when sel=$&sl fall=1 td=$&tprev
      else
        meas tran ty when y=$&lvl fall=1 td=$&ts
        meas tran tw when w=$&wl fall=1 td=$&ts
        meas tran tsel when sel=$&sl rise=1 td=$&tprev
      end
      let bit_slack = tc - ty - setup
      let pd = 1e12*(tw - ts)
      let ps = 1e12*(tsel - ts)
      let py = 1e12*(ty - ts)
      let pc = 1e12*(tc - ts)
      let pk = 1e12*bit_slack
      echo "  UI $&n: decision $&pd, select $&ps, settled $&py, close $&pc, slack $&pk"
      if bit_slack < const.slack
        let const.slack = bit_slack
        let const.worst[0] = tw - ts
        let const.worst[1] = tsel - ts
        let const.worst[2] = ty - ts
        let const.worst[3] = tc - ts
        let const.worst[4] = n
      end
    else
      let const.settle_fail = const.settle_fail + 1
    end
  else
    let const.settle_fail = const.settle_fail + 1
  end
  let bit = bit + 1
end

* FIGURES
setplot const
let setup_ps = setup*1e12
let setup_fall_ps = setup_dir[0]*1e12
let setup_rise_ps = setup_dir[1]*1e12
let decision_settle_ps = worst[0]*1e12
let select_settle_ps = worst[1]*1e12
let settle_ps = worst[2]*1e12
let close_ps = worst[3]*1e12
let worst_ui = worst[4]
let slack_ps = slack*1e12
echo "threshold_mv = $&vth_mv"
echo "capture_errors = $&capture_fail"
echo "setup_fall_ps = $&setup_fall_ps"
echo "setup_rise_ps = $&setup_rise_ps"
if inside = 0
  echo "the threshold lies outside the bisection bracket, so no slack is given"
else
  if rinside = 0
    echo "a replica threshold lies outside its bisection bracket, so no slack is given"
  else
    if setup_found = 0
      echo "the setup was not found within the replica sweep, so no slack is given"
    else
      if settle_fail > 0
        echo "$&settle_fail measured bits never reached the settled level, so no slack is given"
      else
        echo "worst_ui = $&worst_ui"
        echo "decision_settle_ps = $&decision_settle_ps"
        echo "select_settle_ps = $&select_settle_ps"
        echo "settle_ps = $&settle_ps"
        echo "close_ps = $&close_ps"
        echo "setup_ps = $&setup_ps"
        echo "slack_ps = $&slack_ps"
      end
    end
  end
end
.endc
.end
