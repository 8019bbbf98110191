* after tflip the current source flips on the voltage it makes, so no time step converges
.param tflip=1n
R1 x 0 1k
B1 0 x I = time > tflip ? (v(x) > 0.5 ? -1m : 2m) : 0
.save v(x)
.end
