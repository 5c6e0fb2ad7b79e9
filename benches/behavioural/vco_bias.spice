* ----------------------------------------------------------------------------
* vco_bias.spice  behavioural tuning law, frequency in GHz on iring
* ----------------------------------------------------------------------------
* Band k spans 0.70 + 0.025 k GHz at 0.9 V with 250 MHz/V, so the behavioural
* ring can be swapped against the transistor one band for band.
.subckt vco_bias vctrl band0 band1 band2 band3 preset pbias iring vdd vss
btune iring vss v = {0.70 + 0.025*((v(band0,vss) > 0.9) + 2*(v(band1,vss) > 0.9)
+ + 4*(v(band2,vss) > 0.9) + 8*(v(band3,vss) > 0.9)) + 0.25*(v(vctrl,vss) - 0.9)}
.ends vco_bias
