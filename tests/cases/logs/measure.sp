measure: a measure outside the run, which ngspice reports as an error
V1 a 0 PWL(0 0 10n 0 10.001n 1)
R1 a b 1k
C1 b 0 1f
.tran 0.1n 50n
.control
run
meas tran vb find v(b) at=80n
.endc
.end
