MACSEL model bench: feedback divider
.include header.sp
.include cells.sp

xdivider vsns vfb 0 divider
vsns vsns 0 1.2
vfb vfb 0 0.6

.control
* divider ratio open and its resistances from VFB held
dc vsns 1.0 1.4 0.1
write divider.raw v(vsns) i(vsns) i(vfb)
.endc
.end
