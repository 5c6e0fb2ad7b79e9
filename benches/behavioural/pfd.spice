* ----------------------------------------------------------------------------
* pfd.spice       behavioural three-state phase detector
* ----------------------------------------------------------------------------
.subckt pfd ref fb enable up upb dn dnb early late vdd vss
abridge [ref fb enable] [dref dfb denable] behavioural_adc
ahigh high behavioural_pullup
.model behavioural_pullup d_pullup(load=1e-15)
adisable denable ddisable behavioural_inverter
aboth [dup ddn] dboth behavioural_and
areset [dboth ddisable] dreset behavioural_or
aup high dref nothing dreset dup dupb behavioural_dff
adn high dfb nothing dreset ddn ddnb behavioural_dff
anothing nothing behavioural_pulldown
.model behavioural_pulldown d_pulldown(load=1e-15)
aout [dup dupb ddn ddnb] [up upb dn dnb] behavioural_dac
rearly early vss 10k
rlate late vss 10k
.ends pfd
