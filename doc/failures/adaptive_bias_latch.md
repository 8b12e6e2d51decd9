# Paths biased only from the gate diode

**Seen.** In a form whose path biases were copies of the gate diode's current alone, the operating point at tt came back with VOUT at 0 V, GATE at 1.65 V (VIN = 1.8 V) and N1 at 0.28 V, drawing 177 uA.

**Cause.** With the pass off the copies carry nothing, so the release path's follower loop had no bias and its shunt gate floated low. The shunt then pulled the comparator's source up, the release path conducted fully and pulled Cz down, which kept the driver, and so the gate diode and every copy, off.

**Fix.** A fixed 20 nA from PB was added to the copy, so every follower keeps a bias with the pass off. The form was then dropped for the 1 to 10 mA step, where its lower gain gave more undershoot (doc/attempts/undershoot.md, attempt 11).
