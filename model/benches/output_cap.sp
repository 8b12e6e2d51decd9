MACSEL model bench: output capacitor
.include header.sp
.include cells.sp

xcap vout 0 output_cap
vout vout 0 dc 1.2 ac 1

.control
ac lin 1 1meg 1meg
write output_cap.raw i(vout)
.endc
.end
