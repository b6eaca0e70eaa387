* two corners and a section that loads another
.lib tt
.include tt/params.inc
.include "common.inc"
.endl tt

.LIB ff
.include ff/params.inc
.endl ff

.lib nested
.lib corners.lib tt
.endl nested
