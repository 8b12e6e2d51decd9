# Standing current of the release sink

**Seen.** With the sink's switch at 640 um (attempt 19 of doc/attempts/overshoot.md), `signoff sim signoff/macsel.toml loop startup ground function monitor --corner tt,ff_hot -j 3` gave a monitor gain error of up to 14.2 % in the mismatch run (ff_hot, VIN = 3.3 V, sample 16), against 10 %. In sample 4 at tt and VIN = 3.3 V, the sink drew 175 to 193 uA over the 2 to 20 mA sweep, and the sink of attempt 11, with its 160 um switch, already drew 43 to 48 uA there, which the monitor read as load.

**Cause.** In that sample the offsets of the sink's follower and comparator, with the amplifier's own, exceeded the dead zone of 1.3 times the comparator's rest current, so a few tens of nanoamperes passed into the sink's diode at rest. The switch multiplies that current by its W/L ratio to the diode, so four times the switch drew four times the current.

**Fix.** The dead zone was raised to 1.5 times the rest current (XMK 2.19 um wide). In the same sample the sink then draws 7 nA at rest. The figures of the sample come from a copy of the monitor deck that signoff wrote for it, with the release sink's current saved; that deck is not kept.
