* published
.param det_slope=891 det_k=0.1683
