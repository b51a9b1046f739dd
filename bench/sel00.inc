* SEL 00
vsel0 sel0_source 0 0
rsel0 sel0_source sel0 1k
vsel1 sel1_source 0 0
rsel1 sel1_source sel1 1k
