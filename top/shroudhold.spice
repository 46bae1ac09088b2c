* shroudhold track-and-hold top

.include ../cells/th_bias.spice
.include ../cells/th_clkshift.spice
.include ../cells/th_inbuf.spice
.include ../cells/th_core.spice
.include ../cells/th_outbuf.spice

.subckt shroudhold VCC VSS VINP VINN CLK CLKB VOUTP VOUTN WDEN

* blocks
* the reference loop is closed here, between its two loop pins
xbias VCC VSS NB PB VCAS BLOOP BLOOP th_bias
xclk VCC VSS CLK CLKB NB PB SAMP HOLD WDEN th_clkshift
xin VCC VSS VINP VINN NB PB VCAS AP AN th_inbuf
xcore VCC VSS AP AN SAMP HOLD NB HP HN th_core
xout VCC VSS HP HN NB VOUTP VOUTN th_outbuf

* estimated wire loads
* buffer outputs to the core, about 150 um of Metal2 each
Cw_ap AP VSS 25f
Cw_an AN VSS 25f
* clock lines from the shifter to the core's edge, about 60 um each
Cw_samp SAMP VSS 10f
Cw_hold HOLD VSS 10f
* holds to the output followers, about 60 um each
Cw_hp HP VSS 10f
Cw_hn HN VSS 10f
* bias lines along the whole IP
Cw_nb NB VSS 150f
Cw_pb PB VSS 80f
Cw_vcas VCAS VSS 40f

.ends shroudhold
