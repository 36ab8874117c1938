stall: a node driven by a current that flips its sign at 0.5 V, so the transient stalls
V1 a 0 PWL(0 0 10n 0 10.001n 1)
R1 a b 1k
C1 b 0 1f
B1 0 b I = v(b) > 0.5 ? -1 : (v(a) > 0.5 ? 1 : 0)
.tran 0.1n 50n
.control
run
let tend = time[length(time) - 1]
echo "tend = $&tend"
op
.endc
.end
