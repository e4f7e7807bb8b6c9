wincyc offset
.tran 0.5n 1.42u uic
.end
