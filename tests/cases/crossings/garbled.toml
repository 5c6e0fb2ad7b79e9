[[spec]]
name = "band_low_end"
figure = "osc.fmin_mhz"
max = 
