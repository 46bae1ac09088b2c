th_inbuf design bench

.include ../cells/th_bias.spice
.include ../cells/th_inbuf.spice

* supply, with an ammeter on the buffer alone
VSUPPLY VDDS 0 {vdd}
VIDD VDDS VCC 0

* bias nets
* th_bias runs ahead of the ammeter, so supply_ma is the buffer's own current
xbias VDDS 0 NB PB VCAS BLOOP BLOOP th_bias

* differential source, 50 ohm per side
* VSINE and VSTEP set the VINP half, and ENEG mirrors it about the common mode
.param sine_amp=0 step_amp=0
VCM CM 0 1.60
VSINE SP1 CM dc 0 ac 0.5 sin(0 {sine_amp} 10.9375e6)
VSTEP SP SP1 pwl(0 {-step_amp} 5n {-step_amp} 5.1n {step_amp} 115n {step_amp} 115.1n {-step_amp})
ENEG SN CM CM SP 1
RSRCP SP VINP 50
RSRCN SN VINN 50

XDUT VCC 0 VINP VINN NB PB VCAS AP AN th_inbuf

* switch core in track, P side
XQLP1 AP BLP ELP 0 npn13G2 Nx=1
XQLP2 AP BLP ELP 0 npn13G2 Nx=1
XQLP3 AP BLP ELP 0 npn13G2 Nx=1
XQLP4 AP BLP ELP 0 npn13G2 Nx=1
XRBLP AP BLP 0 rppd w=2u l=9.8u
XCLP ELP 0 cap_cmim w=25.8u l=25.8u
XMLP ELP NB 0 0 sg13_hv_nmos w=40u l=1u ng=8 m=12

* switch core in track, N side
XQLN1 AN BLN ELN 0 npn13G2 Nx=1
XQLN2 AN BLN ELN 0 npn13G2 Nx=1
XQLN3 AN BLN ELN 0 npn13G2 Nx=1
XQLN4 AN BLN ELN 0 npn13G2 Nx=1
XRBLN AN BLN 0 rppd w=2u l=9.8u
XCLN ELN 0 cap_cmim w=25.8u l=25.8u
XMLN ELN NB 0 0 sg13_hv_nmos w=40u l=1u ng=8 m=12

.control
set num_threads=1
save v(vcc) v(vinp) v(vinn) v(ap) v(an) v(blp) v(bln) v(elp) v(eln) vidd#branch
save v(xdut.cp) v(xdut.cn) v(xdut.ep) v(xdut.en)

* find the idle point
echo "inbuf: operating point"
op
let a_dc_v = (v(ap) + v(an)) / 2
print a_dc_v

* sweep full scale at common modes 1.55, 1.60 and 1.65 V
echo "inbuf: static sweeps"
dc vsine -0.25 0.25 0.025 vcm 1.55 1.66 0.05

* take the gain over +-50 mV at 1.60 V
* the middle block of 21 points is the 1.60 V sweep, and points 30 and 32 lie at -50 and +50 mV
let vout = v(ap) - v(an)
let vin = v(vinp) - v(vinn)
let gain = (vout[32] - vout[30]) / (vin[32] - vin[30])
print gain

* find the largest collector-emitter voltage
let vce_max_v = vecmax(v(xdut.cp) - v(xdut.ep))
foreach probe v(xdut.cn)-v(xdut.en) v(ap)-v(elp) v(an)-v(eln) v(xdut.cp)-v(vinp) v(xdut.cn)-v(vinn)
  if vecmax($probe) > vce_max_v
    let vce_max_v = vecmax($probe)
  end
end

* find the largest base-collector voltage of an on device
let vbc_max_v = vecmax(v(vinp) - v(xdut.cp))
foreach probe v(vinn)-v(xdut.cn) v(blp)-v(ap) v(bln)-v(an)
  if vecmax($probe) > vbc_max_v
    let vbc_max_v = vecmax($probe)
  end
end

* find the lowest sink drain voltage
let sink_headroom_v = vecmin(v(xdut.ep))
foreach probe v(xdut.en) v(elp) v(eln)
  if vecmin($probe) < sink_headroom_v
    let sink_headroom_v = vecmin($probe)
  end
end

* find the lowest cascode and offset source drain voltages
let cascode_vds_min_v = vecmin(v(an) - v(xdut.cp))
if vecmin(v(ap) - v(xdut.cn)) < cascode_vds_min_v
  let cascode_vds_min_v = vecmin(v(ap) - v(xdut.cn))
end
let source_vsd_min_v = vecmin(v(vcc) - v(xdut.cp))
if vecmin(v(vcc) - v(xdut.cn)) < source_vsd_min_v
  let source_vsd_min_v = vecmin(v(vcc) - v(xdut.cn))
end
print vce_max_v vbc_max_v sink_headroom_v cascode_vds_min_v source_vsd_min_v

* find the -3 dB point of the differential gain
echo "inbuf: ac sweep"
alter vcm dc = 1.60
ac dec 40 1e6 100e9
let gain_db = db(v(ap) - v(an))
let edge_db = gain_db[0] - 3
meas ac f3 when gain_db = edge_db fall=1
let bw_mhz = f3 / 1e6
print bw_mhz

* record two whole periods of full scale after one period of settling
* 2048 samples over the window, and the last sample is dropped so the DFT sees whole periods
echo "inbuf: full-scale sine at 10.9375 MHz"
alterparam sine_amp=0.25
reset
tran 89.285714p 274.285714n 91.428571n 10p
linearize v(ap) v(an) vidd#branch
let count = length(time) - 1
let t = time[0, count - 1]
let x = v(ap)[0, count - 1] - v(an)[0, count - 1]
let phase = 2 * pi * 10.9375e6 * t
let h1 = 2 * sqrt(mean(x * cos(phase))^2 + mean(x * sin(phase))^2)
let h2 = 2 * sqrt(mean(x * cos(2 * phase))^2 + mean(x * sin(2 * phase))^2)
let h3 = 2 * sqrt(mean(x * cos(3 * phase))^2 + mean(x * sin(3 * phase))^2)
let hd2_dbc = db(h2 / h1)
let hd3_dbc = db(h3 / h1)
let supply_ma = 1e3 * mean(vidd#branch[0, count - 1])
print hd2_dbc hd3_dbc supply_ma

* step full scale up at 5 ns and down at 115 ns
echo "inbuf: full-scale steps"
alterparam sine_amp=0
alterparam step_amp=0.25
reset
tran 10p 220n 0 10p
let vdiff = v(ap) - v(an)
meas tran rise_early find vdiff at=9.05n
meas tran rise_late find vdiff at=109.05n
meas tran fall_early find vdiff at=119.05n
meas tran fall_late find vdiff at=219.05n
let rise_tail = rise_early - rise_late
let fall_tail = fall_early - fall_late
let thermal_mv = 1e3 * rise_tail
if abs(fall_tail) > abs(rise_tail)
  let thermal_mv = 1e3 * fall_tail
end
print thermal_mv
.endc

.end
