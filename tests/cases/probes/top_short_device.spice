* probe generator case, top

.include cells_short.spice

.subckt shroudhold VCC VSS VINP VINN CLK CLKB VOUTP VOUTN
xpair VCC VSS VINP VINN MID pair
xrep MID VOUTP VSS th_core
.ends shroudhold
