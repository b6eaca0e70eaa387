.param vt_shift=0
.INC '../shared/deep.inc'
