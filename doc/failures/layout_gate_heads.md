# Gate heads against the stripe ends

**Seen.** signoff's DRC on the first drawing of the OTA column reported 16 M1.b spacing errors at the gate heads of the tail, sink, follower and pair dummies, and one V1.c1 at the follower's gate head.

**Cause.** The Metal1 over each gate head spanned the whole gate length, so its corners came within 0.12 um of the source and drain stripes, which end at the active edge. At the pair's ends the dummies' tie jog started 0.1 um above the stripes it ties, leaving a notch. The follower's head points down, and its via was placed at a fixed offset that fell below the head's Metal1.

**Fix.** The head's contacts and Metal1 are now 0.3 um inside each gate edge, the stripes under the dummies' jog run up into it, and the EQG via is centred on the head's Metal1.
