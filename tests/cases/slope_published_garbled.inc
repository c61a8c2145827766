* published
.param det_slope=909
