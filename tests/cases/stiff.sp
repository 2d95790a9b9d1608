Stiff current source that no time step can follow
v1 a 0 pulse(0 1 1n 1p 1p 1n 2n)
r1 a b 1
c1 b 0 1p
b1 b 0 i = 1e3*exp(40*v(b))*sgn(sin(1e12*time))
.end
