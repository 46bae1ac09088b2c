* operating point by a supply ramp
* Newton's method from a guess fails at some corners with a NaN in the kit's self-heating models,
* so the operating point is taken at the end of a pseudo-transient. The replica strings' mid-nodes
* float on junction leakage and reach their level only after tens of microseconds when cold, which
* moves the feedthrough by several dB, so the ramp runs 50 us in 5 ns steps. Hot, the strings settle
* within 5 us, and the devices need 1 ns steps (10 ns steps failed cold at tt and 2 ns steps failed
* at 125 C with "timestep too small"). The feedthrough benches take this in place of the
* harness's 300 ns pseudo-transient, which the other benches keep for their run time.
.control
if $temp > 100
  optran 1 0 0 1n 5u 50n
else
  optran 1 0 0 5n 50u 1u
end
.endc
