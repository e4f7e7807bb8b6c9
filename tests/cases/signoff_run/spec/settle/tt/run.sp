wincyc settle
.control
tran 0.5n 14.62u uic
wrdata vout.txt v(vout)
rusage time
.endc
.end
