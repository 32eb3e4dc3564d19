.SUBCKT TOP A B
XN A B 0 0 SG13_LV_NMOS W=1U L=0.13U NG=1
.ENDS TOP
