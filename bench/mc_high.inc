* MC HIGH, DIVIDE BY 9
vmc mc_source 0 {vdd}
rmc mc_source mc 1k
