# TopVia1 enclosure on the EQO pad

**Seen.** signoff's DRC on the first drawing of the EQO capacitor reported six TV1.d errors on the pad that takes EQO from the capacitor's TopMetal1 plate down to Metal5.

**Cause.** The TopVia1 array filled the 2 um pad to 0.1 um from its edges. That suits Metal5, but TopMetal1 must enclose each TopVia1 by 0.42 um.

**Fix.** The pad carries one TopVia1 at its centre, 0.79 um inside the TopMetal1.
