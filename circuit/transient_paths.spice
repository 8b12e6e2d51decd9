* MACSEL transient paths

.subckt transient_paths VIN VSS VSNS VFB VREFS GATE NZ PB NB NCAS PCAS

* slow enable
* NBS reaches NB about 80 us after the bias starts, so the dip path stays off until
* VOUT has followed the soft start
XRUB NB NBS VSS rhigh w=0.5u l=340u
XCUB NBS VSS cap_cmim w=140u l=140u

* common-gate bias
* VC is a replica VGS plus 0.25 V, so DI, RI and DL sit near 0.25 V at every corner
XCB VC PB VIN VIN sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 250 kOhm at one bias unit
XCR VC VCR VSS rhigh w=0.5u l=85u
* same current density as XDH, XRH and XDLG
XCV VCR VCR VSS VSS sg13_hv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* keeps VC quiet while DI and DL move
XCC VC VSS cap_cmim w=26u l=26u

* dip: reference follower
* shunt sources the comparator's current at DS = VREFS + VSG
XDF DS DX VIN VIN sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* follower at 0.12 uA, a quarter of the comparator's width
XDA DZ VREFS DS DS sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
* fold sink, 1/8 of the bias unit, from the slow enable
XDS DZ NBS VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDG DX NCAS DZ VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* shunt gate pull-up, 1/32 of the unit
XDP DX PB VIN VIN sg13_hv_pmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dip: comparator
* 60 kOhm bounds the slope at GATE near 0.3 mS per volt of VFB
XRDC DS DR VSS rppd w=1u l=228u
* four followers wide, rests at 0.2 to 0.5 uA
XDC DI VFB DR DR sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* dip: low-voltage input
* XDH holds DI near 0.25 V once DI receives more than XDK sinks, and the shunt XDN
* takes the surplus. Below that DI rests low, XDH pulls DG down, and XDN, XDO and
* XDZ are off.
XDH DG VC DI VSS sg13_hv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* dense, so that DG stays small
XDN DI DG VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* dead zone: the lead's two units plus half a unit, 1.5 to 3 times the comparator's rest
XDK DI NB VSS VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* dip: lead from VSNS
* A falling VOUT pulls current out of DL, and XDB passes it into DG. The lead's own
* two units feed XDH, so they charge the output gates at the start of an edge.
* 0.25 pF times the output gain of 20 acts on VOUT like 500 pF
XCDL VSNS DL cap_cmim w=12.9u l=12.9u
* two units keep the input pole near 30 MHz
XDLS DL NB VSS VSS sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XDLG DM VC DL VSS sg13_hv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* 1 um long for matching, the DM pole stays above 100 MHz
XDLP DM DM VIN VIN sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XDB DG DM VIN VIN sg13_hv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* dip: outputs
* 20 times the shunt, about 100 uA from GATE at 5 uA above the dead zone
XDO GATE DG VSS VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* 10 times the shunt into the feed mirror
XDZ DP DG VSS VSS sg13_hv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XDQ DP DP VIN VIN sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* XDU holds DP at VIN while XDZ is off, so the feed leaks nothing into Cz
XDU DP PB VIN VIN sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* four times the diode, twice the GATE current into Cz; a larger feed rings with
* the driver once its zero nears the path's crossover
XDY NZ DP VIN VIN sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* release: feedback follower
XRF RS RX VIN VIN sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* follower on VFB at 0.12 uA
XRA RZ VFB RS RS sg13_hv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRS RZ NB VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRG RX NCAS RZ VSS sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRP RX PB VIN VIN sg13_hv_pmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* release: comparator
* 80 kOhm, a lighter slope than the dip path's, for the margin at 0.1 mA
XRRC RS RR VSS rppd w=1u l=304u
* compares VREFS with the shifted VFB, rests at 0.2 to 0.5 uA
XRC RI VREFS RR RR sg13_hv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* release: low-voltage input, as the dip path's
XRH RG VC RI VSS sg13_hv_nmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XRN RI RG VSS VSS sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the lead's two units plus half a unit
XRK RI NB VSS VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* release: lead from VSNS
* a rising VOUT pushes current into RL, and the common gate XRLG passes it into RG
* 0.15 pF times the output gain of 20 acts on VOUT like 300 pF; more costs the 20 mA
* margin on the fast corners
XCRL VSNS RL cap_cmim w=10u l=10u
* two units, as the dip lead
XRLS RL PB VIN VIN sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRLG RG PCAS RL VIN sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* release: outputs
* twice the shunt into the PMOS mirror
XRE RP RG VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* dense PMOS mirror, so that RP leaves VIN within a few ns
XRQ RP RP VIN VIN sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* holds XRO off while XRE is off
XRU RP PB VIN VIN sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 10 times the PMOS diode, about 100 uA into GATE at 5 uA above the dead zone
XRO GATE RP VIN VIN sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* 10 times the shunt out of Cz, half the GATE current
XRZ NZ RG VSS VSS sg13_hv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u

.ends transient_paths
