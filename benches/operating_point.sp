* operating point of the whole track-and-hold, tracking at mid-scale

.include ../top/shroudhold.spice
.include harness.inc

.param vcm=1.6
VSP srcp 0 {vcm}
VSN srcn 0 {vcm}
VCK srck 0 {vclk}
VCKB srckb 0 0

.control
op
print all > operating_point.txt
let supply = -i(vcc)*1000
echo supply_ma = $&supply
.endc

.end
