* whole track-and-hold with its sources and load

* supply and device
VCC vcc 0 {vdd}
xdut vcc 0 vinp vinn clk clkb voutp voutn wden shroudhold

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

.include wden.inc

* operating-point guesses, kept for the benches' own analyses
.include nodeset.inc
.nodeset v(voutp)={vdd-2.15} v(voutn)={vdd-2.15} v(lp)={vdd-2.15} v(ln)={vdd-2.15}
