MACSEL model bench: release sink
.include header.sp
.include cells.sp

* supply, bias and the block under test
vin vin 0 {vdd}
xbias vin 0 pb nb ncas ncasm pcas bias
xsink vin 0 vout vfb vrefs pb nb ncas copy nz release_sink

* held terminals and the driver copy drawn from COPY
vout vout 0 1.2
vrefs vrefs 0 0.6
vfb vfb 0 0.6
vnz nz 0 0.6
icopy copy 0 1u

.control
set appendwrite
* sweep VFB above VREFS at several driver copies
foreach copy 0.25u 1u 4u 16u
  alter icopy dc = $copy
  dc vfb 0.58 0.8 1m
  write release_sink.raw v(vfb) i(vout)
end
.endc
.end
