* rc low-pass through a two-resistor subcircuit
.param cval=1p rval=1k v0=0 v1=1
V1 in 0 pwl(0 'v0' 10p 'v1')
X1 in out stage
C1 out 0 'cval'
.subckt stage a b
R1 a mid 'rval/2'
R2 mid b 'rval/2'
.ends
.save v(out) v(x1.mid) i(v1)
.end
