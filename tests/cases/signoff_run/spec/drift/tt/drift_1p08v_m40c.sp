wincyc drift point
.tran 0.5n 5.39u uic
.end
