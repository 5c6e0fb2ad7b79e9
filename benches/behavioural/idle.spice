* ----------------------------------------------------------------------------
* idle.spice      behavioural bias, detector and comparator at rest
* ----------------------------------------------------------------------------
.subckt bias enable nbias pbias vdd vss
rnbias nbias vss 100k
rpbias pbias vdd 100k
.ends bias

.subckt spacing_detector ck ckb i ib q qb select0 select1 select2 select3
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 avgp avgn dacp dacn vdd vss
rp avgp vss 100k
rn avgn vss 100k
rdp dacp vdd 100k
rdn dacn vdd 100k
.ends spacing_detector

.subckt comparator clk inp inn refp refn out vdd vss
rout out vss 100k
.ends comparator
