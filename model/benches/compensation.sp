MACSEL model bench: compensation capacitor of the error amplifier
.include header.sp
.include compensation_devices.sp

* the capacitor as drawn in the error amplifier, driven alone
vz nz 0 dc 0.6 ac 1

.control
ac lin 1 1meg 1meg
write compensation.raw i(vz)
.endc
.end
