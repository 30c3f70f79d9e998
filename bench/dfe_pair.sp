Two DFE halves with first post-cursor ISI at 3 Gb/s
.include spice/dfe_half.spice
.param T=666.667p UI=333.333p t0=1n tedge=40p gap=25p
.param vcm=1.45 main=0.15 isi=0.6 hcode=28 tcode=16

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

* DATA, LEVEL main*s(n) + isi*main*s(n-1)
Vdp dps 0 PWL(
+ 0 {vcm+(main+isi*main)/2} 813.3335p {vcm+(1*main+1*isi*main)/2} 853.3335p {vcm+(-1*main+1*isi*main)/2} 1146.6665p {vcm+(-1*main+1*isi*main)/2}
+ 1186.6665p {vcm+(-1*main-1*isi*main)/2} 1479.9995p {vcm+(-1*main-1*isi*main)/2} 1519.9995p {vcm+(-1*main-1*isi*main)/2} 1813.3325p {vcm+(-1*main-1*isi*main)/2}
+ 1853.3325p {vcm+(-1*main-1*isi*main)/2} 2146.6655p {vcm+(-1*main-1*isi*main)/2} 2186.6655p {vcm+(-1*main-1*isi*main)/2} 2479.9985p {vcm+(-1*main-1*isi*main)/2}
+ 2519.9985p {vcm+(-1*main-1*isi*main)/2} 2813.3315p {vcm+(-1*main-1*isi*main)/2} 2853.3315p {vcm+(1*main-1*isi*main)/2} 3146.6645p {vcm+(1*main-1*isi*main)/2}
+ 3186.6645p {vcm+(-1*main+1*isi*main)/2} 3479.9975p {vcm+(-1*main+1*isi*main)/2} 3519.9975p {vcm+(-1*main-1*isi*main)/2} 3813.3305p {vcm+(-1*main-1*isi*main)/2}
+ 3853.3305p {vcm+(-1*main-1*isi*main)/2} 4146.6635p {vcm+(-1*main-1*isi*main)/2} 4186.6635p {vcm+(-1*main-1*isi*main)/2} 4479.9965p {vcm+(-1*main-1*isi*main)/2}
+ 4519.9965p {vcm+(-1*main-1*isi*main)/2} 4813.3295p {vcm+(-1*main-1*isi*main)/2} 4853.3295p {vcm+(1*main-1*isi*main)/2} 5146.6625p {vcm+(1*main-1*isi*main)/2}
+ 5186.6625p {vcm+(1*main+1*isi*main)/2} 5479.9955p {vcm+(1*main+1*isi*main)/2} 5519.9955p {vcm+(-1*main+1*isi*main)/2} 5813.3285p {vcm+(-1*main+1*isi*main)/2}
+ 5853.3285p {vcm+(-1*main-1*isi*main)/2} 6146.6615p {vcm+(-1*main-1*isi*main)/2} 6186.6615p {vcm+(-1*main-1*isi*main)/2} 6479.9945p {vcm+(-1*main-1*isi*main)/2}
+ 6519.9945p {vcm+(-1*main-1*isi*main)/2} 6813.3275p {vcm+(-1*main-1*isi*main)/2} 6853.3275p {vcm+(1*main-1*isi*main)/2} 7146.6605p {vcm+(1*main-1*isi*main)/2}
+ 7186.6605p {vcm+(-1*main+1*isi*main)/2} 7479.9935p {vcm+(-1*main+1*isi*main)/2} 7519.9935p {vcm+(1*main-1*isi*main)/2} 7813.3265p {vcm+(1*main-1*isi*main)/2}
+ 7853.3265p {vcm+(-1*main+1*isi*main)/2} 8146.6595p {vcm+(-1*main+1*isi*main)/2} 8186.6595p {vcm+(-1*main-1*isi*main)/2} 8479.9925p {vcm+(-1*main-1*isi*main)/2}
+ 8519.9925p {vcm+(-1*main-1*isi*main)/2} 8813.3255p {vcm+(-1*main-1*isi*main)/2} 8853.3255p {vcm+(1*main-1*isi*main)/2} 9146.6585p {vcm+(1*main-1*isi*main)/2}
+ 9186.6585p {vcm+(1*main+1*isi*main)/2} 9479.9915p {vcm+(1*main+1*isi*main)/2} 9519.9915p {vcm+(1*main+1*isi*main)/2} 9813.3245p {vcm+(1*main+1*isi*main)/2}
+ 9853.3245p {vcm+(1*main+1*isi*main)/2} 10146.6575p {vcm+(1*main+1*isi*main)/2} 10186.6575p {vcm+(-1*main+1*isi*main)/2} 10479.9905p {vcm+(-1*main+1*isi*main)/2}
+ 10519.9905p {vcm+(-1*main-1*isi*main)/2} 10813.3235p {vcm+(-1*main-1*isi*main)/2} 10853.3235p {vcm+(1*main-1*isi*main)/2} 11146.6565p {vcm+(1*main-1*isi*main)/2}
+ 11186.6565p {vcm+(-1*main+1*isi*main)/2} 11479.9895p {vcm+(-1*main+1*isi*main)/2} 11519.9895p {vcm+(-1*main-1*isi*main)/2} 11813.3225p {vcm+(-1*main-1*isi*main)/2}
+ 11853.3225p {vcm+(-1*main-1*isi*main)/2} 12146.6555p {vcm+(-1*main-1*isi*main)/2} 12186.6555p {vcm+(1*main-1*isi*main)/2} 12479.9885p {vcm+(1*main-1*isi*main)/2}
+ 12519.9885p {vcm+(-1*main+1*isi*main)/2} 12813.3215p {vcm+(-1*main+1*isi*main)/2} 12853.3215p {vcm+(1*main-1*isi*main)/2} 13146.6545p {vcm+(1*main-1*isi*main)/2}
+ 13186.6545p {vcm+(1*main+1*isi*main)/2} 13479.9875p {vcm+(1*main+1*isi*main)/2} 13519.9875p {vcm+(-1*main+1*isi*main)/2} 13813.3205p {vcm+(-1*main+1*isi*main)/2}
+ 13853.3205p {vcm+(-1*main-1*isi*main)/2} 14146.6535p {vcm+(-1*main-1*isi*main)/2} 14186.6535p {vcm+(1*main-1*isi*main)/2} 14479.9865p {vcm+(1*main-1*isi*main)/2}
+ 14519.9865p {vcm+(1*main+1*isi*main)/2} 14813.3195p {vcm+(1*main+1*isi*main)/2} 14853.3195p {vcm+(1*main+1*isi*main)/2} 15146.6525p {vcm+(1*main+1*isi*main)/2}
+ 15186.6525p {vcm+(-1*main+1*isi*main)/2} 15479.9855p {vcm+(-1*main+1*isi*main)/2} 15519.9855p {vcm+(1*main-1*isi*main)/2} 15813.3185p {vcm+(1*main-1*isi*main)/2}
+ 15853.3185p {vcm+(-1*main+1*isi*main)/2} 16146.6515p {vcm+(-1*main+1*isi*main)/2} 16186.6515p {vcm+(1*main-1*isi*main)/2} 16479.9845p {vcm+(1*main-1*isi*main)/2}
+ 16519.9845p {vcm+(-1*main+1*isi*main)/2} 16813.3175p {vcm+(-1*main+1*isi*main)/2} 16853.3175p {vcm+(-1*main-1*isi*main)/2} 17146.6505p {vcm+(-1*main-1*isi*main)/2}
+ 17186.6505p {vcm+(1*main-1*isi*main)/2} 17479.9835p {vcm+(1*main-1*isi*main)/2} 17519.9835p {vcm+(1*main+1*isi*main)/2} 17813.3165p {vcm+(1*main+1*isi*main)/2}
+ 17853.3165p {vcm+(1*main+1*isi*main)/2} 18146.6495p {vcm+(1*main+1*isi*main)/2} 18186.6495p {vcm+(1*main+1*isi*main)/2} 18479.9825p {vcm+(1*main+1*isi*main)/2}
+ 18519.9825p {vcm+(1*main+1*isi*main)/2} 18813.3155p {vcm+(1*main+1*isi*main)/2} 18853.3155p {vcm+(-1*main+1*isi*main)/2} 19146.6485p {vcm+(-1*main+1*isi*main)/2}
+ 19186.6485p {vcm+(1*main-1*isi*main)/2} 19479.9815p {vcm+(1*main-1*isi*main)/2} 19519.9815p {vcm+(-1*main+1*isi*main)/2} 19813.3145p {vcm+(-1*main+1*isi*main)/2}
+ 19853.3145p {vcm+(-1*main-1*isi*main)/2} 20146.6475p {vcm+(-1*main-1*isi*main)/2} 20186.6475p {vcm+(-1*main-1*isi*main)/2} 20479.9805p {vcm+(-1*main-1*isi*main)/2}
+ 20519.9805p {vcm+(-1*main-1*isi*main)/2} 20813.3135p {vcm+(-1*main-1*isi*main)/2} 20853.3135p {vcm+(1*main-1*isi*main)/2} 21146.6465p {vcm+(1*main-1*isi*main)/2}
+ 21186.6465p {vcm+(1*main+1*isi*main)/2} 21479.9795p {vcm+(1*main+1*isi*main)/2} 21519.9795p {vcm+(1*main+1*isi*main)/2} 21813.3125p {vcm+(1*main+1*isi*main)/2}
+ 21853.3125p {vcm+(-1*main+1*isi*main)/2} 22146.6455p {vcm+(-1*main+1*isi*main)/2} 22186.6455p {vcm+(-1*main-1*isi*main)/2} 22479.9785p {vcm+(-1*main-1*isi*main)/2}
+ 22519.9785p {vcm+(-1*main-1*isi*main)/2} 22813.3115p {vcm+(-1*main-1*isi*main)/2} 22853.3115p {vcm+(1*main-1*isi*main)/2} 23146.6445p {vcm+(1*main-1*isi*main)/2}
+ 23186.6445p {vcm+(-1*main+1*isi*main)/2} 23479.9775p {vcm+(-1*main+1*isi*main)/2} 23519.9775p {vcm+(-1*main-1*isi*main)/2} 23813.3105p {vcm+(-1*main-1*isi*main)/2}
+ 23853.3105p {vcm+(1*main-1*isi*main)/2} 24146.6435p {vcm+(1*main-1*isi*main)/2} 24186.6435p {vcm+(-1*main+1*isi*main)/2} 24479.9765p {vcm+(-1*main+1*isi*main)/2}
+ 24519.9765p {vcm+(-1*main-1*isi*main)/2} 24813.3095p {vcm+(-1*main-1*isi*main)/2} 24853.3095p {vcm+(1*main-1*isi*main)/2} 25146.6425p {vcm+(1*main-1*isi*main)/2}
+ 25186.6425p {vcm+(1*main+1*isi*main)/2} 25479.9755p {vcm+(1*main+1*isi*main)/2} 25519.9755p {vcm+(-1*main+1*isi*main)/2} 25813.3085p {vcm+(-1*main+1*isi*main)/2}
+ 25853.3085p {vcm+(1*main-1*isi*main)/2} 26146.6415p {vcm+(1*main-1*isi*main)/2} 26186.6415p {vcm+(1*main+1*isi*main)/2} 26479.9745p {vcm+(1*main+1*isi*main)/2}
+ 26519.9745p {vcm+(-1*main+1*isi*main)/2} 26813.3075p {vcm+(-1*main+1*isi*main)/2} 26853.3075p {vcm+(1*main-1*isi*main)/2} 27146.6405p {vcm+(1*main-1*isi*main)/2}
+ 27186.6405p {vcm+(-1*main+1*isi*main)/2} )
Vdn dns 0 PWL(
+ 0 {vcm-(main+isi*main)/2} 813.3335p {vcm-(1*main+1*isi*main)/2} 853.3335p {vcm-(-1*main+1*isi*main)/2} 1146.6665p {vcm-(-1*main+1*isi*main)/2}
+ 1186.6665p {vcm-(-1*main-1*isi*main)/2} 1479.9995p {vcm-(-1*main-1*isi*main)/2} 1519.9995p {vcm-(-1*main-1*isi*main)/2} 1813.3325p {vcm-(-1*main-1*isi*main)/2}
+ 1853.3325p {vcm-(-1*main-1*isi*main)/2} 2146.6655p {vcm-(-1*main-1*isi*main)/2} 2186.6655p {vcm-(-1*main-1*isi*main)/2} 2479.9985p {vcm-(-1*main-1*isi*main)/2}
+ 2519.9985p {vcm-(-1*main-1*isi*main)/2} 2813.3315p {vcm-(-1*main-1*isi*main)/2} 2853.3315p {vcm-(1*main-1*isi*main)/2} 3146.6645p {vcm-(1*main-1*isi*main)/2}
+ 3186.6645p {vcm-(-1*main+1*isi*main)/2} 3479.9975p {vcm-(-1*main+1*isi*main)/2} 3519.9975p {vcm-(-1*main-1*isi*main)/2} 3813.3305p {vcm-(-1*main-1*isi*main)/2}
+ 3853.3305p {vcm-(-1*main-1*isi*main)/2} 4146.6635p {vcm-(-1*main-1*isi*main)/2} 4186.6635p {vcm-(-1*main-1*isi*main)/2} 4479.9965p {vcm-(-1*main-1*isi*main)/2}
+ 4519.9965p {vcm-(-1*main-1*isi*main)/2} 4813.3295p {vcm-(-1*main-1*isi*main)/2} 4853.3295p {vcm-(1*main-1*isi*main)/2} 5146.6625p {vcm-(1*main-1*isi*main)/2}
+ 5186.6625p {vcm-(1*main+1*isi*main)/2} 5479.9955p {vcm-(1*main+1*isi*main)/2} 5519.9955p {vcm-(-1*main+1*isi*main)/2} 5813.3285p {vcm-(-1*main+1*isi*main)/2}
+ 5853.3285p {vcm-(-1*main-1*isi*main)/2} 6146.6615p {vcm-(-1*main-1*isi*main)/2} 6186.6615p {vcm-(-1*main-1*isi*main)/2} 6479.9945p {vcm-(-1*main-1*isi*main)/2}
+ 6519.9945p {vcm-(-1*main-1*isi*main)/2} 6813.3275p {vcm-(-1*main-1*isi*main)/2} 6853.3275p {vcm-(1*main-1*isi*main)/2} 7146.6605p {vcm-(1*main-1*isi*main)/2}
+ 7186.6605p {vcm-(-1*main+1*isi*main)/2} 7479.9935p {vcm-(-1*main+1*isi*main)/2} 7519.9935p {vcm-(1*main-1*isi*main)/2} 7813.3265p {vcm-(1*main-1*isi*main)/2}
+ 7853.3265p {vcm-(-1*main+1*isi*main)/2} 8146.6595p {vcm-(-1*main+1*isi*main)/2} 8186.6595p {vcm-(-1*main-1*isi*main)/2} 8479.9925p {vcm-(-1*main-1*isi*main)/2}
+ 8519.9925p {vcm-(-1*main-1*isi*main)/2} 8813.3255p {vcm-(-1*main-1*isi*main)/2} 8853.3255p {vcm-(1*main-1*isi*main)/2} 9146.6585p {vcm-(1*main-1*isi*main)/2}
+ 9186.6585p {vcm-(1*main+1*isi*main)/2} 9479.9915p {vcm-(1*main+1*isi*main)/2} 9519.9915p {vcm-(1*main+1*isi*main)/2} 9813.3245p {vcm-(1*main+1*isi*main)/2}
+ 9853.3245p {vcm-(1*main+1*isi*main)/2} 10146.6575p {vcm-(1*main+1*isi*main)/2} 10186.6575p {vcm-(-1*main+1*isi*main)/2} 10479.9905p {vcm-(-1*main+1*isi*main)/2}
+ 10519.9905p {vcm-(-1*main-1*isi*main)/2} 10813.3235p {vcm-(-1*main-1*isi*main)/2} 10853.3235p {vcm-(1*main-1*isi*main)/2} 11146.6565p {vcm-(1*main-1*isi*main)/2}
+ 11186.6565p {vcm-(-1*main+1*isi*main)/2} 11479.9895p {vcm-(-1*main+1*isi*main)/2} 11519.9895p {vcm-(-1*main-1*isi*main)/2} 11813.3225p {vcm-(-1*main-1*isi*main)/2}
+ 11853.3225p {vcm-(-1*main-1*isi*main)/2} 12146.6555p {vcm-(-1*main-1*isi*main)/2} 12186.6555p {vcm-(1*main-1*isi*main)/2} 12479.9885p {vcm-(1*main-1*isi*main)/2}
+ 12519.9885p {vcm-(-1*main+1*isi*main)/2} 12813.3215p {vcm-(-1*main+1*isi*main)/2} 12853.3215p {vcm-(1*main-1*isi*main)/2} 13146.6545p {vcm-(1*main-1*isi*main)/2}
+ 13186.6545p {vcm-(1*main+1*isi*main)/2} 13479.9875p {vcm-(1*main+1*isi*main)/2} 13519.9875p {vcm-(-1*main+1*isi*main)/2} 13813.3205p {vcm-(-1*main+1*isi*main)/2}
+ 13853.3205p {vcm-(-1*main-1*isi*main)/2} 14146.6535p {vcm-(-1*main-1*isi*main)/2} 14186.6535p {vcm-(1*main-1*isi*main)/2} 14479.9865p {vcm-(1*main-1*isi*main)/2}
+ 14519.9865p {vcm-(1*main+1*isi*main)/2} 14813.3195p {vcm-(1*main+1*isi*main)/2} 14853.3195p {vcm-(1*main+1*isi*main)/2} 15146.6525p {vcm-(1*main+1*isi*main)/2}
+ 15186.6525p {vcm-(-1*main+1*isi*main)/2} 15479.9855p {vcm-(-1*main+1*isi*main)/2} 15519.9855p {vcm-(1*main-1*isi*main)/2} 15813.3185p {vcm-(1*main-1*isi*main)/2}
+ 15853.3185p {vcm-(-1*main+1*isi*main)/2} 16146.6515p {vcm-(-1*main+1*isi*main)/2} 16186.6515p {vcm-(1*main-1*isi*main)/2} 16479.9845p {vcm-(1*main-1*isi*main)/2}
+ 16519.9845p {vcm-(-1*main+1*isi*main)/2} 16813.3175p {vcm-(-1*main+1*isi*main)/2} 16853.3175p {vcm-(-1*main-1*isi*main)/2} 17146.6505p {vcm-(-1*main-1*isi*main)/2}
+ 17186.6505p {vcm-(1*main-1*isi*main)/2} 17479.9835p {vcm-(1*main-1*isi*main)/2} 17519.9835p {vcm-(1*main+1*isi*main)/2} 17813.3165p {vcm-(1*main+1*isi*main)/2}
+ 17853.3165p {vcm-(1*main+1*isi*main)/2} 18146.6495p {vcm-(1*main+1*isi*main)/2} 18186.6495p {vcm-(1*main+1*isi*main)/2} 18479.9825p {vcm-(1*main+1*isi*main)/2}
+ 18519.9825p {vcm-(1*main+1*isi*main)/2} 18813.3155p {vcm-(1*main+1*isi*main)/2} 18853.3155p {vcm-(-1*main+1*isi*main)/2} 19146.6485p {vcm-(-1*main+1*isi*main)/2}
+ 19186.6485p {vcm-(1*main-1*isi*main)/2} 19479.9815p {vcm-(1*main-1*isi*main)/2} 19519.9815p {vcm-(-1*main+1*isi*main)/2} 19813.3145p {vcm-(-1*main+1*isi*main)/2}
+ 19853.3145p {vcm-(-1*main-1*isi*main)/2} 20146.6475p {vcm-(-1*main-1*isi*main)/2} 20186.6475p {vcm-(-1*main-1*isi*main)/2} 20479.9805p {vcm-(-1*main-1*isi*main)/2}
+ 20519.9805p {vcm-(-1*main-1*isi*main)/2} 20813.3135p {vcm-(-1*main-1*isi*main)/2} 20853.3135p {vcm-(1*main-1*isi*main)/2} 21146.6465p {vcm-(1*main-1*isi*main)/2}
+ 21186.6465p {vcm-(1*main+1*isi*main)/2} 21479.9795p {vcm-(1*main+1*isi*main)/2} 21519.9795p {vcm-(1*main+1*isi*main)/2} 21813.3125p {vcm-(1*main+1*isi*main)/2}
+ 21853.3125p {vcm-(-1*main+1*isi*main)/2} 22146.6455p {vcm-(-1*main+1*isi*main)/2} 22186.6455p {vcm-(-1*main-1*isi*main)/2} 22479.9785p {vcm-(-1*main-1*isi*main)/2}
+ 22519.9785p {vcm-(-1*main-1*isi*main)/2} 22813.3115p {vcm-(-1*main-1*isi*main)/2} 22853.3115p {vcm-(1*main-1*isi*main)/2} 23146.6445p {vcm-(1*main-1*isi*main)/2}
+ 23186.6445p {vcm-(-1*main+1*isi*main)/2} 23479.9775p {vcm-(-1*main+1*isi*main)/2} 23519.9775p {vcm-(-1*main-1*isi*main)/2} 23813.3105p {vcm-(-1*main-1*isi*main)/2}
+ 23853.3105p {vcm-(1*main-1*isi*main)/2} 24146.6435p {vcm-(1*main-1*isi*main)/2} 24186.6435p {vcm-(-1*main+1*isi*main)/2} 24479.9765p {vcm-(-1*main+1*isi*main)/2}
+ 24519.9765p {vcm-(-1*main-1*isi*main)/2} 24813.3095p {vcm-(-1*main-1*isi*main)/2} 24853.3095p {vcm-(1*main-1*isi*main)/2} 25146.6425p {vcm-(1*main-1*isi*main)/2}
+ 25186.6425p {vcm-(1*main+1*isi*main)/2} 25479.9755p {vcm-(1*main+1*isi*main)/2} 25519.9755p {vcm-(-1*main+1*isi*main)/2} 25813.3085p {vcm-(-1*main+1*isi*main)/2}
+ 25853.3085p {vcm-(1*main-1*isi*main)/2} 26146.6415p {vcm-(1*main-1*isi*main)/2} 26186.6415p {vcm-(1*main+1*isi*main)/2} 26479.9745p {vcm-(1*main+1*isi*main)/2}
+ 26519.9745p {vcm-(-1*main+1*isi*main)/2} 26813.3075p {vcm-(-1*main+1*isi*main)/2} 26853.3075p {vcm-(1*main-1*isi*main)/2} 27146.6405p {vcm-(1*main-1*isi*main)/2}
+ 27186.6405p {vcm-(-1*main+1*isi*main)/2} )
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
Vt4 tb4 0 {vdd*(floor(tcode/16)-2*floor(tcode/32))}
Vt3 tb3 0 {vdd*(floor(tcode/8)-2*floor(tcode/16))}
Vt2 tb2 0 {vdd*(floor(tcode/4)-2*floor(tcode/8))}
Vt1 tb1 0 {vdd*(floor(tcode/2)-2*floor(tcode/4))}
Vt0 tb0 0 {vdd*(tcode-2*floor(tcode/2))}
Vfe fen 0 0
Vfv fval 0 0

* HALVES
xeven slp sln tge tgeb tgo tgob qop qon qep qen tb4 tb3 tb2 tb1 tb0 tb4 tb3 tb2 tb1 tb0
+ hb4 hb3 hb2 hb1 hb0 fen fval vdd vddl 0 vbn dfe_half
xodd slp sln tgo tgob tge tgeb qep qen qop qon tb4 tb3 tb2 tb1 tb0 tb4 tb3 tb2 tb1 tb0
+ hb4 hb3 hb2 hb1 hb0 fen fval vdd vddl 0 vbn dfe_half

.control
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0
tran 2p 28333.3p
let dqe=v(qep)-v(qen)
let dqo=v(qop)-v(qon)
let errors=0
let bits=0
let n=8
while n < 80
  let ts=1n+(n+1.6)*333.333p
  if n % 2 = 0
    meas tran dq find dqe at=$&ts
  else
    meas tran dq find dqo at=$&ts
  end
  let got=dq gt 0
  let want=sent[n]
  if got ne want
    let errors=errors+1
    echo "error at bit $&n: sent $&want, decided $&got, dq $&dq"
  end
  let bits=bits+1
  let n=n+1
end
echo "bits = $&bits"
echo "errors = $&errors"
.endc
.end
