* published
.param det_slope=909 det_k=0.17
