* harness of the whole track-and-hold

* supply and device
VCC vcc 0 {vdd}
xdut vcc 0 vinp vinn clk clkb voutp voutn shroudhold

* converter sampling network and its routing
RLP voutp lp 150
CLP lp 0 0.5p
CRP voutp 0 50f
RLN voutn ln 150
CLN ln 0 0.5p
CRN voutn 0 50f

* 50 ohm sources
RSP srcp vinp 50
RSN srcn vinn 50
RCK srck clk 50
RCKB srckb clkb 50

* operating point by a supply ramp
* Newton's method from a guess fails at some corners with a NaN in the kit's self-heating models,
* so the operating point is taken at the end of a 300 ns pseudo-transient with a 50 ns supply ramp.
.control
optran 1 0 0 1n 300n 50n
.endc

* operating-point guesses, kept for the benches' own analyses
.include nodeset.inc
.nodeset v(voutp)={vdd-2.15} v(voutn)={vdd-2.15} v(lp)={vdd-2.15} v(ln)={vdd-2.15}
