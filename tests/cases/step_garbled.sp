* test case: a garbled step
.control
tran 5.37n 0.76u 0 30.5x
.endc
.end
