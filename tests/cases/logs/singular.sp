singular: a capacitor node with no DC path, so the operating point meets a singular matrix
C1 b 0 1p
B1 0 b I = v(b) > 0.5 ? -1m : 1m
.tran 0.1n 5n
.control
run
let tend = time[length(time) - 1]
echo "tend = $&tend"
.endc
.end
