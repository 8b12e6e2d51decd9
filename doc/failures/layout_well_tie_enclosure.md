# Well-tie enclosure under thick oxide

**Seen.** signoff's DRC on the first drawing of the OTA column reported NW.e1 at the n-well ties of the PMOS mirror and of M4.

**Cause.** Both n-wells enclosed their tie strips by 0.5 and 0.6 um. Inside ThickGateOx the kit asks for 0.62 um around an n+ tie, not the 0.24 um of thin-oxide wells.

**Fix.** Both wells now reach 0.7 um past their tie strips. M4's well still keeps 2.7 um from the array's VIN well, above the 1.8 um that two wells on different nets need.
