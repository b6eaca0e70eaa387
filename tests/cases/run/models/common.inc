.param common_scale=1
* a library block inside an included file is never read
.lib unused
.include not_there.inc
.endl unused
