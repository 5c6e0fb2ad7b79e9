* ----------------------------------------------------------------------------
* duty_trim.spice  behavioural clock splitter, no trim
* ----------------------------------------------------------------------------
.subckt duty_trim in duty0 duty1 duty2 duty3 duty4 ck ckb vdd vss
bck ck vss v = {v(vdd,vss)/2 * (1 + tanh(10*(v(in,vss) - 0.9)))}
bckb ckb vss v = {v(vdd,vss)/2 * (1 - tanh(10*(v(in,vss) - 0.9)))}
.ends duty_trim
