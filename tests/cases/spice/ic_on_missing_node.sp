* rc whose initial condition names a node that is not in the circuit
.param cval=1p
V1 in 0 pwl(0 0 10p 1)
R1 in out 1k
C1 out 0 'cval'
.ic v(outt)=0.5
.save v(out)
.end
