aborting deck: a diode hit by a 1e30 V step, then a measure loop with no bound
v1 a 0 pwl(0 0 1n 0 1.001n 1e30)
d1 a 0 dmod
.model dmod d

.control
tran 1p 5n
let tw = 0
while tw < 1
  meas tran tw when v(a)=2 rise=1
end
.endc
.end
