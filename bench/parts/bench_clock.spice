.subckt bench_clock outp outn phase=0
vclockp srcp 0 PULSE(1.35 1.75 {phase} 40p 40p 293.3333p 666.6667p)
vclockn srcn 0 PULSE(1.75 1.35 {phase} 40p 40p 293.3333p 666.6667p)
rclockp srcp outp 50
rclockn srcn outn 50
.ends bench_clock
