* test case: a run from uic with no fixed step
.control
tran 5.37n 11.7u 0 uic
.endc
.end
