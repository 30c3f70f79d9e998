.subckt quad_clock ip in qp qn phase=0
* I leads Q by a quarter period
* Times to 1e-6 ps, so that the edges stay on the transmitter's bit grid for the whole run.
vclockip srcip 0 PULSE(1.35 1.75 {phase} 40p 40p 293.333333p 666.666667p)
vclockin srcin 0 PULSE(1.75 1.35 {phase} 40p 40p 293.333333p 666.666667p)
vclockqp srcqp 0 PULSE(1.35 1.75 {phase+166.666667p} 40p 40p 293.333333p 666.666667p)
vclockqn srcqn 0 PULSE(1.75 1.35 {phase+166.666667p} 40p 40p 293.333333p 666.666667p)
rclockip srcip ip 50
rclockin srcin in 50
rclockqp srcqp qp 50
rclockqn srcqn qn 50
.ends quad_clock
