.subckt package board die step=0 at=2n ; step=30m droops the die by about 60 mV
rboard_esr board decap 10m
cboard decap 0 10u
rpackage board pin 0.1
lpackage pin die 1n
cdie die diecap 200p
rdie_esr diecap 0 0.3
ineighbour die 0 PULSE(0 {step} {at} 100p 100p 1 2)
.ends package
