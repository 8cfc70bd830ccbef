.param vcm_v=0.9 vcmx_v=1.05 vrefp_v=1.2 vrefn_v=0.6
