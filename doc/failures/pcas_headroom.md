# Error-amplifier headroom at ss_hot

**Seen.** The DC loop gain at VIN = 1.8 V, 20 mA and ss_hot was 44 dB, against 50 dB required.

**Cause.** N1 sat at 1.29 V there, and the PMOS cascode XM10 had only 0.16 V across it, so it left saturation and the amplifier's output resistance collapsed.

**Fix.** The PCAS diode in the bias (XMP4) was made twice as wide, which raised PCAS from 0.68 V to 0.84 V and the cascode's source from 1.45 V to 1.56 V. The gain came back to 70 dB.
