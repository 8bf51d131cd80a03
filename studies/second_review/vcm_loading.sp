* Weak vcm divider under a resistive load

Vdd vdd 0 {vdd}

* Each output follows its vcm node plus the offset on node offset, in place of the CMFB loop.
Ve offset 0 0

* Load the divider tap directly
Vsense vdd plain_supply 0
Xplain plain plain_supply 0 divider
Eplain_p plain_p offset plain 0 1
Eplain_n plain_n offset plain 0 1
Rplain_p plain_p plain 3.2k
Rplain_n plain_n plain 3.2k

* Return the loads to a separate source
Xreturn return vdd 0 divider
Vreturn return_source 0 {0.28*vdd}
Ereturn_p return_p offset return 0 1
Ereturn_n return_n offset return 0 1
Rreturn_p return_p return_source 3.2k
Rreturn_n return_n return_source 3.2k

* Buffer the tap through 100 ohm
Xbuffer buffer_tap vdd 0 divider
Ebuffer buffer_out 0 buffer_tap 0 1
Rbuffer buffer_out buffer 100
Ebuffer_p buffer_p offset buffer 0 1
Ebuffer_n buffer_n offset buffer 0 1
Rbuffer_p buffer_p buffer 3.2k
Rbuffer_n buffer_n buffer 3.2k

.control
set num_threads=1
dc Ve -15m 15m 1m

* Read vcm at zero and full offset
meas dc divider_current find i(Vsense) at=0
meas dc plain_zero find v(plain) at=0
meas dc plain_low find v(plain) at=-15m
meas dc plain_high find v(plain) at=15m
let plain_shift = (plain_high - plain_low)/30m
print plain_shift
meas dc return_zero find v(return) at=0
meas dc return_low find v(return) at=-15m
meas dc return_high find v(return) at=15m
let return_shift = (return_high - return_low)/30m
print return_shift
meas dc buffer_zero find v(buffer) at=0
meas dc buffer_low find v(buffer) at=-15m
meas dc buffer_high find v(buffer) at=15m
let buffer_shift = (buffer_high - buffer_low)/30m
print buffer_shift
.endc

.end
