# Design notes

Each note in this folder records one failure met while designing MACSEL: what was seen, its cause and the fix. The figures in these notes come from ngspice decks run by hand on the schematic while the change was made, unless a note names a `signoff` run; those decks are not kept.
