* Input buffer outputs as their Thevenin equivalent, for the core's own feedthrough set-ups.
* The 150 ohm loads of th_inbuf carry 2.8 mA of cascode current beside the core's 1.2 mA, so the
* open-circuit level is VCC - 0.42 V and node A settles 0.6 V under VCC, as in the whole IP.
* The including deck gives the tone fin, the amplitude amp of each side and the hold edge thold;
* the tone crosses its mid level at the hold edge.
VAP srcp 0 sin({vdd-0.42} {amp} {fin} {thold-4/fin})
VAN srcn 0 sin({vdd-0.42} {-amp} {fin} {thold-4/fin})
RAP srcp ap 150
RAN srcn an 150
