amplifier loop gain
.control
ac dec 40 1 10g
.endc
.end
