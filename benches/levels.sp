.param vcm_v=0.9 vcmx_v=1.1 vrefp_v=1.2 vrefn_v=0.6
