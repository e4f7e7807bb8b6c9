wincyc codes
.tran 0.5n 17.4u uic
.end
