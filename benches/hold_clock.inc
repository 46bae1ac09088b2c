* Clock of the feedthrough benches: eleven periods from track, then held from 105 ns.
* The pulse source rests in track, so a ramp in series cancels its last rising edge.
* The including deck gives the 50 ohm sources RCK and RCKB from srck and srckb.
VCK srck ck2 pulse({vclk} 0 5n 50p 50p 4.95n 10n 11)
VCK2 ck2 0 pwl(0 0 110n 0 110.05n {-vclk})
VCKB srckb ckb2 pulse(0 {vclk} 5n 50p 50p 4.95n 10n 11)
VCKB2 ckb2 0 pwl(0 0 110n 0 110.05n {vclk})
