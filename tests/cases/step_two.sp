* test case: two tran lines
.control
tran 5.37n 0.76u 0 30.5p
tran 5.37n 0.76u 0 20p
.endc
.end
