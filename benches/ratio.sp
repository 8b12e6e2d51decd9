MACSEL ratio: sense-to-pass current ratio of the core alone, VOUT held at 1.2 V
.include circuit/bias.spice
.param vdd=2.5 iload=2m

* supply and the held output
vin vin 0 {vdd}
vout vout 0 1.2
xdut vin 0 gate vout isns eq eq nb core

* gate driver stand-in: the driver's 1:100 diode, sunk by iload/100 times the swept scale
xdiode gate gate vin vin sg13_hv_pmos w=30u l=0.5u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u
vscale scale 0 1
bdrive gate 0 i = {iload / 100} * v(scale)

* bias block for NB
xbias vin 0 pb nb ncas ncasm pcas bias

* monitor mirror input diode
visns isns mirror 0
xmirror mirror mirror 0 0 sg13_hv_nmos w=200u l=5u ng=8 as=45.5p ad=38p ps=253.6u pd=203u

* pass current as a fraction of iload, and the ratio error in percent
bpass pass 0 v = i(vout) / {iload}
berror error 0 v = (i(visns) * 250 / i(vout) - 1) * 100

.control
dc vscale 0.4 5 0.02
meas dc ratio_error_pct find v(error) when v(pass)=1
print ratio_error_pct
.endc
.end
