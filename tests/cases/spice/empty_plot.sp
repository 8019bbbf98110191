* rc saving the current of a resistor that is not in the circuit
V1 in 0 pwl(0 0 10p 1)
R1 in out 1k
C1 out 0 1p
.save @r9[i] v(out)
.end
