* ----------------------------------------------------------------------------
* output_buffer.spice  behavioural buffer with tap
* ----------------------------------------------------------------------------
.subckt output_buffer in out tap vdd vss
bout out vss v = {v(vdd,vss)/2 * (1 + tanh(10*(v(in,vss) - 0.9)))}
btap tap vss v = {v(vdd,vss)/2 * (1 + tanh(10*(v(in,vss) - 0.9)))}
.ends output_buffer
