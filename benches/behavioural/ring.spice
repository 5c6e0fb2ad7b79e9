* ----------------------------------------------------------------------------
* ring.spice      behavioural quadrature oscillator, frequency from iring
* ----------------------------------------------------------------------------
* Two integrators rotate (x, y) at 2 pi f with an amplitude regulation term, so
* the state stays bounded where an integrated phase would lose accuracy.
.subckt ring iring out vdd vss
bx vss x i = {1n * (-6.2831853e9*v(iring,vss)*v(y,vss) + 2e8*(1 - v(x,vss)**2 - v(y,vss)**2)*v(x,vss))}
by vss y i = {1n * ( 6.2831853e9*v(iring,vss)*v(x,vss) + 2e8*(1 - v(x,vss)**2 - v(y,vss)**2)*v(y,vss))}
cx x vss 1n
cy y vss 1n
rx x vss 1e12
ry y vss 1e12
bout out vss v = {v(vdd,vss)/2 * (1 + tanh(8*v(y,vss)))}
.ends ring
