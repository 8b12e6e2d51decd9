# Release sink held on by the amplifier's offset

**Seen.** In the 64-sample monitor spread at tt (`make spread-record SPREAD_JOBS=4`, overshoot attempt 34), the release sink drew 7.6 uA from VOUT at rest in sample 4 with VIN = 1.8 V and 12.4 uA with VIN = 3.3 V, and 0.10 to 0.24 uA in samples 8, 12 and 51 at 3.3 V. The monitor reads that current as load. The fullrange bench at ff_cold with VIN = 3.3 V held VOUT at 1.231 V in the same sample 4.

**Cause.** The error amplifier's offset in sample 4 holds VFB 16.5 mV above VREF, which an operating-point deck of that sample run by hand showed. The sink compares VFB with VREFS, and its dead zone of 1.5 times its comparator's rest current is 0.41 n Vt, about 14 mV at 27 C, so the sink conducted at rest with SD at 0.53 V.

**Fix.** The dead-zone sink XMK carries twice the comparator's rest current, 0.69 n Vt or about 23 mV on VFB at 27 C, and the lead XCML is 1 pF instead of 1.5 pF, which gives back the overshoot that the later onset costs (overshoot attempt 35). In the hand-run deck of sample 4 at VIN = 3.3 V the sink then draws 53 pA with SD at 0.09 V.

The wider dead zone costs one extremum of ringing on the release from 20 mA at ss_cold with VIN = 1.8 V (4 against the 3 of `range_ringing`), which stays listed in `signoff/pending`.
