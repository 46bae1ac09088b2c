* watchdog enable, tied to VCC through 1 kohm
* A bench that holds the switch in hold for longer than the watchdog allows sets wden=0 after this.
.param wden=1
VWDEN srcwden 0 {wden*vdd}
RWDEN srcwden wden 1k
