behavioural slicer threshold
.param trim=16 h1=0
vdummy dummy 0 0
rdummy dummy 0 1k

.control
* offsets and steps as in the behavioural half
compose jt values 16 17 15 0 31 16 16 16 16 16
compose jh values 0 0 0 0 0 1 15 16 31 0
op
let job = 0
while job < 10
  let codet = jt[job]
  let codeh = jh[job]
  let tha = 4.5 + (codet - 16)*2 + codeh*4
  let thb = -3 + (codet - 16)*2 - codeh*4
  echo code trim $&codet h1 $&codeh threshold_a_mv $&tha threshold_b_mv $&thb
  let job = job + 1
end
.endc
.end
