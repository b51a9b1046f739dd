* MC LOW, DIVIDE BY 8
vmc mc_source 0 0
rmc mc_source mc 1k
