* ----------------------------------------------------------------------------
* loop_filter.spice  behavioural second-order filter with preset
* ----------------------------------------------------------------------------
.subckt loop_filter vctrl preset vdd vss
r1 vctrl integral 12.6k
c1 integral vss 28.7p
c2 vctrl vss 1.8p
bpreset_out vss vctrl i = {(v(preset,vss) > 0.9) * (v(vdd,vss)/2 - v(vctrl,vss)) / 1k}
bpreset_mid vss integral i = {(v(preset,vss) > 0.9) * (v(vdd,vss)/2 - v(integral,vss)) / 1k}
.ends loop_filter
