.param det_slope=1000 det_k=0.17
