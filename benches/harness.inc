* harness of the whole track-and-hold

.include circuit.inc

* operating point by a supply ramp
* Newton's method from a guess fails at some corners with a NaN in the kit's self-heating models,
* so the operating point is taken at the end of a 300 ns pseudo-transient with a 50 ns supply ramp.
.control
optran 1 0 0 1n 300n 50n
.endc
