# Operating point with the light-load lead

**Seen.** With the light-load lead of undershoot attempt 44 in `circuit/transient_paths.spice`, the step bench at ss_cold with VIN = 1.8 V took its operating point from the transient fallback: Newton iteration, gmin stepping and source stepping all failed (`signoff sim signoff/macsel.toml fullrange step --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 4 -j 3 --out build/signoff/light_lead`). The same run of the design converges. The other nine step runs of that command converged. In the mismatch run at ff_cold with VIN = 3.3 V (`signoff sim signoff/macsel.toml fullrange --corner ff_cold --at vdd=3.3 --samples 4 -j 3 --out build/signoff/light_lead_ffcold`) samples 1 and 2 fell back, where the design falls back in samples 2 and 4 with the same seeds (`--out build/signoff/base_ffcold`).

**Cause.** Not found. Operating-point runs made by hand from that run folder, with devices of the lead removed one group at a time, failed as long as any NMOS on NB had its drain on the lead's new input node EL. It failed with that sink alone, 20 um long, or on the slow enable NBS, and with a resistor in its place while the lead's dead-zone sink XEK stayed on NB. A resistor or an NMOS on a new node that no bias drives did not make it fail. The first lead's input DL has the same form and converges, so at this corner the operating point sits near the edge of what Newton solves, as doc/failures/operating_point.md found for the release sink.

**Fix.** None. The light-load lead was not kept in the netlist.
