cd spec/stability/tt && ngspice -b run.sp
