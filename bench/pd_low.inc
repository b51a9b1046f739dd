* PD LOW, POWERED UP
vpd pd_source 0 0
rpd pd_source pd 1k
