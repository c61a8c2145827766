* test case: a read deck with one fixed step
.control
op
tran 5.37n 0.76u 0 30.5p
.endc
.end
