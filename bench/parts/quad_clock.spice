.subckt quad_clock ip in qp qn phase=0
* I leads Q by a quarter period
vclockip srcip 0 PULSE(1.35 1.75 {phase} 40p 40p 293.3333p 666.6667p)
vclockin srcin 0 PULSE(1.75 1.35 {phase} 40p 40p 293.3333p 666.6667p)
vclockqp srcqp 0 PULSE(1.35 1.75 {phase+166.6667p} 40p 40p 293.3333p 666.6667p)
vclockqn srcqn 0 PULSE(1.75 1.35 {phase+166.6667p} 40p 40p 293.3333p 666.6667p)
rclockip srcip ip 50
rclockin srcin in 50
rclockqp srcqp qp 50
rclockqn srcqn qn 50
.ends quad_clock
