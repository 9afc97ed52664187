* lisca_notbuf_x1: dual-rail NOT/BUF, Y follows A, one charge-sharing switch

.subckt lisca_notbuf_x1 A A_N Y Y_N PC CS VNW GND
.ends lisca_notbuf_x1
