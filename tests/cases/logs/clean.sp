clean: an RC step that runs to its end
V1 a 0 PWL(0 0 10n 0 10.001n 1)
R1 a b 1k
C1 b 0 1f
.tran 0.1n 50n
.control
run
let tend = time[length(time) - 1]
echo "tend = $&tend"
.endc
.end
