.subckt rx_lane padp padn ckip ckin ckqp ckqn iref
+ trim_ea4 trim_ea3 trim_ea2 trim_ea1 trim_ea0 trim_eb4 trim_eb3 trim_eb2 trim_eb1 trim_eb0
+ trim_oa4 trim_oa3 trim_oa2 trim_oa1 trim_oa0 trim_ob4 trim_ob3 trim_ob2 trim_ob1 trim_ob0
+ h1_e4 h1_e3 h1_e2 h1_e1 h1_e0 h1_o4 h1_o3 h1_o2 h1_o1 h1_o0
+ cal force_en_e force_val_e force_en_o force_val_o
+ shift6 shift5 shift4 shift3 shift2 shift1 shift0
+ ph6 ph5 ph4 ph3 ph2 ph1 ph0
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ clk187 clk94 vdd vddl vss

* FRONT END
xterm padp padn vdd vss term
xbias iref vdd vss vbn bias
xctle padp padn cal calb slp sln vdd vss vbn ctle
xshift shift6 shift5 shift4 shift3 shift2 shift1 shift0 slp sln vdd vss vbn shift_dac

* calibration enable complement
XMcalp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMcaln calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1

* CLOCK PATH
xclkbufi ckip ckin cbip cbin vdd vss vbn clkbuf
xclkbufq ckqp ckqn cbqp cbqn vdd vss vbn clkbuf
xpi cbip cbin cbqp cbqn ph6 ph5 ph4 ph3 ph2 ph1 ph0 dck pip pin vdd vss vbn pi
xclk2cmos pip pin tge tgeb tgo tgob dck dckb vdd vss vbn clk2cmos

* DFE HALVES
xeven slp sln tge tgeb tgo tgob qop qon qep qen
+ trim_ea4 trim_ea3 trim_ea2 trim_ea1 trim_ea0 trim_eb4 trim_eb3 trim_eb2 trim_eb1 trim_eb0
+ h1_e4 h1_e3 h1_e2 h1_e1 h1_e0 force_en_e force_val_e vdd vddl vss vbn dfe_half
xodd slp sln tgo tgob tge tgeb qep qen qop qon
+ trim_oa4 trim_oa3 trim_oa2 trim_oa1 trim_oa0 trim_ob4 trim_ob3 trim_ob2 trim_ob1 trim_ob0
+ h1_o4 h1_o3 h1_o2 h1_o1 h1_o0 force_en_o force_val_o vdd vddl vss vbn dfe_half

* CML TO CMOS AND DESERIALISER
xc2ce qep qen date vdd vss vbn cml2cmos
xc2co qop qon dato vdd vss vbn cml2cmos
xdeser date dato dck dckb
+ dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ clk187 clk94 vdd vss deser

* WIRE ESTIMATES
Cest_slp slp vss 20f
Cest_sln sln vss 20f
Cest_slp_shift slp vss 4f ; wire estimate, stub to the shift DAC
Cest_sln_shift sln vss 4f ; wire estimate, stub to the shift DAC
Cest_qep qep vss 10f
Cest_qen qen vss 10f
Cest_qop qop vss 10f
Cest_qon qon vss 10f
Cest_date date vss 10f
Cest_dato dato vss 10f
.ends rx_lane
