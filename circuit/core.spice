* MACSEL core: pass array, sense device and drain equalizer

.subckt core VIN VSS GATE VOUT ISNS EQO EQG NB

* pass array
* 500 unit fingers of 6 um x 0.5 um in ten rows of 50, one instance a row as drawn,
* so that each row's length draw is its own
XMP0 VOUT GATE VIN VIN sg13_hv_pmos w=300u l=0.5u ng=50 as=58.8p ad=57p ps=331.6u pd=319u
XMP1 VOUT GATE VIN VIN sg13_hv_pmos w=300u l=0.5u ng=50 as=58.8p ad=57p ps=331.6u pd=319u
XMP2 VOUT GATE VIN VIN sg13_hv_pmos w=300u l=0.5u ng=50 as=58.8p ad=57p ps=331.6u pd=319u
XMP3 VOUT GATE VIN VIN sg13_hv_pmos w=300u l=0.5u ng=50 as=58.8p ad=57p ps=331.6u pd=319u
XMP4 VOUT GATE VIN VIN sg13_hv_pmos w=300u l=0.5u ng=50 as=58.8p ad=57p ps=331.6u pd=319u
XMP5 VOUT GATE VIN VIN sg13_hv_pmos w=300u l=0.5u ng=50 as=58.8p ad=57p ps=331.6u pd=319u
XMP6 VOUT GATE VIN VIN sg13_hv_pmos w=300u l=0.5u ng=50 as=58.8p ad=57p ps=331.6u pd=319u
XMP7 VOUT GATE VIN VIN sg13_hv_pmos w=300u l=0.5u ng=50 as=58.8p ad=57p ps=331.6u pd=319u
XMP8 VOUT GATE VIN VIN sg13_hv_pmos w=300u l=0.5u ng=50 as=58.8p ad=57p ps=331.6u pd=319u
XMP9 VOUT GATE VIN VIN sg13_hv_pmos w=300u l=0.5u ng=50 as=58.8p ad=57p ps=331.6u pd=319u

* sense device
* two unit fingers placed common-centroid, so the ratio is 1:250; separate instances
* so that their length draws average
XMS0 SD GATE VIN VIN sg13_hv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMS1 SD GATE VIN VIN sg13_hv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* isolation dummies beside the sense fingers, gates tied to VIN, between SD and VIN
XMDS0 SD VIN VIN VIN sg13_hv_pmos w=6u l=0.5u as=2.28p ad=2.28p ps=12.76u pd=12.76u
XMDS1 SD VIN VIN VIN sg13_hv_pmos w=6u l=0.5u as=2.28p ad=2.28p ps=12.76u pd=12.76u

* drain-equalizing OTA
* NMOS pair at 0.6 uA a side; SD on the inverting side
XMA OA VOUT TAILQ VSS sg13_hv_nmos w=10u l=1u ng=4 as=1.9p ad=1.9p ps=11.52u pd=11.52u
XMB EQO SD TAILQ VSS sg13_hv_nmos w=10u l=1u ng=4 as=1.9p ad=1.9p ps=11.52u pd=11.52u
XMT TAILQ NB VSS VSS sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XML1 OA OA VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XML2 EQO OA VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCQ EQO VSS cap_cmim w=26u l=26u

* level shifter
* NMOS follower at 2.4 uA moves the OTA output down by one VGS
XMF VIN EQG LS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMFS LS NB VSS VSS sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* drain equalizer
* its own n-well tied to SD removes body effect; wide enough for 80 uA with 0.3 V across it
XM4 ISNS LS SD SD sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

.ends core
