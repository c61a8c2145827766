* test case: a fixed step in ns
.control
tran 1n 10u 0 0.5n
.endc
.end
